pad_guard leakage: pad current with VDD at vdd, PAD at 0 V and at vdd
* =============================================================================
* leak_pad.sp : pad leakage at both ends of the pad range
* =============================================================================

Vvdd  vdd  0  dc {vdd}
Vpad  pad  0  dc 0
Xdut  pad vdd 0 pad_guard

.control
set num_threads=1

* Figures are made in the constants plot before the first analysis, so that
* each later op updates them instead of leaving a copy in its own plot.
let i_pad_na = 0
let vdd_v    = 0

* PAD at 0 V
op
let i_pad_na = abs(i(vpad)) * 1e9
let vdd_v    = v(vdd)

* PAD at the supply
alter vpad dc = $&vdd_v
op
let i_high_na = abs(i(vpad)) * 1e9
if i_high_na > i_pad_na
  let i_pad_na = i_high_na
end

print i_pad_na
.endc
.end
