rail_clamp leakage: VDD current at vdd, settled with the MESD gate started low and started high
* =============================================================================
* leak_clamp.sp : clamp leakage from both starting states
* =============================================================================

* Gear integration: at long time steps the trapezoidal rule rings on MESD's
* charges for tens of microseconds and reads clamp currents that are not there
.option method=gear

* The gate net of every trigger is named gate. .ic holds it only for the
* transient's operating point; the trigger then settles on its own for 50 us,
* so a trigger that latches stays on and one that lets go falls to its leakage.
Vlow        vdd_low  0      dc {vdd}
Xlow        vdd_low 0       rail_clamp
Vhigh       vdd_high 0      dc {vdd}
Xhigh       vdd_high 0      rail_clamp
.ic v(xlow.gate)=0 v(xhigh.gate)={vdd}

.control
set num_threads=1
tran 0.1n 50u 0 100n

meas tran i_low_a  find i(vlow)  at=50u
meas tran i_high_a find i(vhigh) at=50u
let i_low_ua  = abs(i_low_a) * 1e6
let i_high_ua = abs(i_high_a) * 1e6
let i_vdd_ua  = i_low_ua
if i_high_ua > i_low_ua
  let i_vdd_ua = i_high_ua
end
print i_low_ua
print i_high_ua
print i_vdd_ua
.endc
.end
