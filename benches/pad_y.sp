pad_guard pad admittance: Y11 over pad bias and frequency, and through loss
* =============================================================================
* pad_y.sp : pad capacitance over bias, and 10 GHz through loss
* =============================================================================

* Y11: PAD driven, VDD and VSS at AC ground
Vvdd    vdd   0  dc {vdd}
Vpad    pad   0  dc 0 ac 1
Xdut    pad vdd 0 pad_guard

* Through line of zero length between two 50 Ohm ports, shunted by a second
* copy of the cell. A port source drives its node through its own z0 in every
* analysis, so both ports may sit on the one node.
* Lbias holds the line at 0 V DC, because a leaky cell's current through the
* ports' 25 Ohm would move the pad off 0 V. At 10 GHz its 63 GOhm is an open.
Vport1  line  0  dc 0 ac 1 portnum 1 z0 50
Vport2  line  0  dc 0 ac 0 portnum 2 z0 50
Lbias   line  0  1
Xthru   line vdd 0 pad_guard

.control
set num_threads=1

* Figures and the worst-case table live in the constants plot, made before
* the first analysis, so that every later plot can be destroyed.
let frequency_hz = vector(5)
let frequency_hz[0] = 1e6
let frequency_hz[1] = 1e9
let frequency_hz[2] = 10e9
let frequency_hz[3] = 14e9
let frequency_hz[4] = 20e9
let c_worst_ff  = vector(5) * 0 - 1e99
let v_worst_v   = vector(5) * 0 - 1
let step        = 0
let bias        = 0
let k           = 0
let c_ff        = 0
let g11_10g_ms  = 0
let b11_10g_ms  = 0
let loss_10g_db = 0

* pad bias 0 to 3.3 V in 0.1 V steps
while step < 34
  let bias = step / 10
  alter vpad dc = $&bias
  let k = 0
  foreach f 1e6 1e9 10e9 14e9 20e9
    ac lin 1 $f $f
    let c_ff = -imag(i(vpad)) / (2 * pi * frequency_hz[k]) * 1e15
    if c_ff > c_worst_ff[k]
      let c_worst_ff[k] = c_ff
      let v_worst_v[k]  = bias
    end
    destroy all
    let k = k + 1
  end
  let step = step + 1
end

* Y11 at 10 GHz, pad at 0 V
alter vpad dc = 0
ac lin 1 10e9 10e9
let g11_10g_ms = real(-i(vpad)) * 1e3
let b11_10g_ms = imag(-i(vpad)) * 1e3
destroy all

* S21 of the through line
sp lin 1 10e9 10e9
let loss_10g_db = -db(S_2_1)
destroy all

let c_pad_1mhz_ff  = c_worst_ff[0]
let c_pad_ff       = c_worst_ff[1]
let c_pad_10g_ff   = c_worst_ff[2]
let c_pad_14g_ff   = c_worst_ff[3]
let c_pad_20g_ff   = c_worst_ff[4]
let v_worst_1mhz_v = v_worst_v[0]
let v_worst_1g_v   = v_worst_v[1]
print c_pad_ff
print c_pad_1mhz_ff
print c_pad_10g_ff
print c_pad_14g_ff
print c_pad_20g_ff
print v_worst_1g_v
print v_worst_1mhz_v
print loss_10g_db
print g11_10g_ms
print b11_10g_ms
.endc
.end
