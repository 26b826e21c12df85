rail_clamp fast power-on: 0 to vdd in 25 ns through 50 Ohm, held 175 ns
* =============================================================================
* power_on_fast.sp : rail droop after a 25 ns power-on
* =============================================================================

* Gear integration: at long time steps the trapezoidal rule rings on MESD's
* charges for tens of microseconds and reads clamp currents that are not there
.option method=gear

Vsupply     supply   0      pwl(0 0 25n {vdd} 200n {vdd})
Rsupply     supply   vdd    50
Vclamp      vdd      vdd_dut dc 0
Xdut        vdd_dut 0       rail_clamp

.control
set num_threads=1
tran 0.1n 200n

* fall of VDD below the source level once the source is up
meas tran v_low_v min v(vdd) from=25n to=200n
meas tran v_source_v find v(supply) at=200n
let droop_pct  = 100 * (v_source_v - v_low_v) / v_source_v
let i_peak_ma  = vecmax(abs(i(vclamp))) * 1e3
print droop_pct
print i_peak_ma
.endc
.end
