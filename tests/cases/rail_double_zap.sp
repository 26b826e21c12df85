rail_clamp probe: two 2 kV zaps into VDD, the second TD after the first, unpowered
* =============================================================================
* rail_double_zap.sp : a second zap during or near the end of the hold
* =============================================================================

* the project's HBM source with its ramp delayed by td
.subckt hbm_late out ref vzap=2k trise=2.5n td=0
Chbm   cap   ref  100p
Rhold  cap   ref  1T
Vramp  ramp  0    pwl(0 0 {td} 0 {td+trise} 1)
Bzap   cap   out  i = v(ramp) / 1.5k * (v(cap) - v(out))
.ic v(cap) = {vzap}
.ends hbm_late

.option method=gear
Xzap1       vdd 0           hbm_late td=0
Xzap2       vdd 0           hbm_late td=TD
Xdut        vdd 0           rail_clamp

.control
set num_threads=1
tran 20p 3u 0 0.5n
meas tran v_first_v max v(vdd) from=0 to=TD
meas tran v_second_v max v(vdd) from=TD to=3u
print v_first_v
print v_second_v
.endc
.end
