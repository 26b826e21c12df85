rail_clamp probe: 0 to vdd in TRISE through 50 Ohm, held to 200 ns
* =============================================================================
* rail_power_on_ramp.sp : the fast power-on with a shorter edge
* =============================================================================

.option method=gear
Vsupply     supply   0      pwl(0 0 TRISE {vdd} 200n {vdd})
Rsupply     supply   vdd    50
Xdut        vdd 0           rail_clamp

.control
set num_threads=1
tran 0.1n 200n
meas tran v_low_v min v(vdd) from=TRISE to=200n
meas tran v_source_v find v(supply) at=200n
let droop_pct = 100 * (v_source_v - v_low_v) / v_source_v
print droop_pct
.endc
.end
