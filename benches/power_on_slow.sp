rail_clamp slow power-on: 0 to vdd in 1 ms through 50 Ohm
* =============================================================================
* power_on_slow.sp : clamp current during a 1 ms power-on
* =============================================================================

* Gear integration: at long time steps the trapezoidal rule rings on MESD's
* charges for tens of microseconds and reads clamp currents that are not there
.option method=gear

Vsupply     supply   0      pwl(0 0 1m {vdd} 1.1m {vdd})
Rsupply     supply   vdd    50
Vclamp      vdd      vdd_dut dc 0
Xdut        vdd_dut 0       rail_clamp

.control
set num_threads=1
tran 1u 1.1m 0 1u

* the cell's whole current, displacement included
let i_peak_ua = vecmax(abs(i(vclamp))) * 1e6
print i_peak_ua
.endc
.end
