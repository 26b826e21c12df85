primitives gallery: ESD diode arrays, capacitance at 0 V and 1 MHz, voltage at the HBM peak current

.param i_hbm = 1.333

* capacitance: PAD driven, VDD and VSS at AC ground
Vc_vdd4_x1  c_vdd4_x1  0 dc 0 ac 1
Xc_vdd4_x1  0 c_vdd4_x1  0 esd_vdd4_x1
Vc_vdd4_x2  c_vdd4_x2  0 dc 0 ac 1
Xc_vdd4_x2  0 c_vdd4_x2  0 esd_vdd4_x2
Vc_vss4_x8  c_vss4_x8  0 dc 0 ac 1
Xc_vss4_x8  0 c_vss4_x8  0 esd_vss4_x8
Vc_vdd2_x1  c_vdd2_x1  0 dc 0 ac 1
Xc_vdd2_x1  0 c_vdd2_x1  0 esd_vdd2_x1
Vc_vss4_x1  c_vss4_x1  0 dc 0 ac 1
Xc_vss4_x1  0 c_vss4_x1  0 esd_vss4_x1

* forward: PAD into VDD for diodevdd, VSS out of PAD for diodevss
If_vdd4_x1  0 f_vdd4_x1  dc {i_hbm}
Xf_vdd4_x1  0 f_vdd4_x1  0 esd_vdd4_x1
If_vdd4_x2  0 f_vdd4_x2  dc {i_hbm}
Xf_vdd4_x2  0 f_vdd4_x2  0 esd_vdd4_x2
If_vss4_x8  f_vss4_x8  0 dc {i_hbm}
Xf_vss4_x8  0 f_vss4_x8  0 esd_vss4_x8
If_vdd2_x1  0 f_vdd2_x1  dc {i_hbm}
Xf_vdd2_x1  0 f_vdd2_x1  0 esd_vdd2_x1
If_vss4_x1  f_vss4_x1  0 dc {i_hbm}
Xf_vss4_x1  0 f_vss4_x1  0 esd_vss4_x1

.control
op
let v_fwd_esd_vdd4_x1_v = v(f_vdd4_x1)
let v_fwd_esd_vdd4_x2_v = v(f_vdd4_x2)
let v_fwd_esd_vss4_x8_v = -v(f_vss4_x8)
let v_fwd_esd_vdd2_x1_v = v(f_vdd2_x1)
let v_fwd_esd_vss4_x1_v = -v(f_vss4_x1)
print v_fwd_esd_vdd4_x1_v
print v_fwd_esd_vdd4_x2_v
print v_fwd_esd_vss4_x8_v
print v_fwd_esd_vdd2_x1_v
print v_fwd_esd_vss4_x1_v

ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_esd_vdd4_x1_ff = -imag(i(vc_vdd4_x1)) / omega * 1e15
let c_esd_vdd4_x2_ff = -imag(i(vc_vdd4_x2)) / omega * 1e15
let c_esd_vss4_x8_ff = -imag(i(vc_vss4_x8)) / omega * 1e15
let c_esd_vdd2_x1_ff = -imag(i(vc_vdd2_x1)) / omega * 1e15
let c_esd_vss4_x1_ff = -imag(i(vc_vss4_x1)) / omega * 1e15
print c_esd_vdd4_x1_ff
print c_esd_vdd4_x2_ff
print c_esd_vss4_x8_ff
print c_esd_vdd2_x1_ff
print c_esd_vss4_x1_ff
.endc
.end
