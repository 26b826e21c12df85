primitives gallery: diode strip capacitance at 0 V and 1 MHz, and one forward voltage

* dantenna strips: cathode driven, anode ring grounded
Vdant_min  c_dant_min  0 dc 0 ac 1
Xdant_min  0 c_dant_min  dant_min
Vdant_w20  c_dant_w20  0 dc 0 ac 1
Xdant_w20  0 c_dant_w20  dant_w20
Vdant_w40  c_dant_w40  0 dc 0 ac 1
Xdant_w40  0 c_dant_w40  dant_w40
Vdant_w60  c_dant_w60  0 dc 0 ac 1
Xdant_w60  0 c_dant_w60  dant_w60
Vdant_x16  c_dant_x16  0 dc 0 ac 1
Xdant_x16  0 c_dant_x16  dant_x16
Vdant_sq5  c_dant_sq5  0 dc 0 ac 1
Xdant_sq5  0 c_dant_sq5  dant_sq5

* dpantenna strips: anode driven, n-well ring and substrate ring grounded
Vdpant_min a_dpant_min 0 dc 0 ac 1
Xdpant_min a_dpant_min 0 0 dpant_min
Vdpant_w20 a_dpant_w20 0 dc 0 ac 1
Xdpant_w20 a_dpant_w20 0 0 dpant_w20
Vdpant_w40 a_dpant_w40 0 dc 0 ac 1
Xdpant_w40 a_dpant_w40 0 0 dpant_w40
Vdpant_w60 a_dpant_w60 0 dc 0 ac 1
Xdpant_w60 a_dpant_w60 0 0 dpant_w60
Vdpant_n10 a_dpant_n10 0 dc 0 ac 1
Xdpant_n10 a_dpant_n10 0 0 dpant_n10

* forward voltage of the 60 x 1.9 um dpantenna at the HBM peak current
Ifwd 0 a_fwd dc 1.33
Xfwd a_fwd 0 0 dpant_w60

.control
op
let vf_dpant_w60_v = v(a_fwd)
print vf_dpant_w60_v
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_dant_min_ff  = -imag(i(vdant_min))  / omega * 1e15
let c_dant_w20_ff  = -imag(i(vdant_w20))  / omega * 1e15
let c_dant_w40_ff  = -imag(i(vdant_w40))  / omega * 1e15
let c_dant_w60_ff  = -imag(i(vdant_w60))  / omega * 1e15
let c_dant_x16_ff  = -imag(i(vdant_x16))  / omega * 1e15
let c_dant_sq5_ff  = -imag(i(vdant_sq5))  / omega * 1e15
let c_dpant_min_ff = -imag(i(vdpant_min)) / omega * 1e15
let c_dpant_w20_ff = -imag(i(vdpant_w20)) / omega * 1e15
let c_dpant_w40_ff = -imag(i(vdpant_w40)) / omega * 1e15
let c_dpant_w60_ff = -imag(i(vdpant_w60)) / omega * 1e15
let c_dpant_n10_ff = -imag(i(vdpant_n10)) / omega * 1e15
print c_dant_min_ff c_dant_w20_ff c_dant_w40_ff c_dant_w60_ff c_dant_x16_ff c_dant_sq5_ff
print c_dpant_min_ff c_dpant_w20_ff c_dpant_w40_ff c_dpant_w60_ff c_dpant_n10_ff
.endc
.end
