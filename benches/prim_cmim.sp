primitives gallery: cap_cmim array group capacitance at 1 MHz, shared plate driven

* each array: shared plate T driven, every group plate held at 0 V through its own source
Vcc2_t    t_cc2    0 dc 0 ac 1
Vcc2_a    a_cc2    0 dc 0
Vcc2_b    b_cc2    0 dc 0
Xcc2      t_cc2    a_cc2  b_cc2  0 cmim_cc2
Vcc4_t    t_cc4    0 dc 0 ac 1
Vcc4_a    a_cc4    0 dc 0
Vcc4_b    b_cc4    0 dc 0
Xcc4      t_cc4    a_cc4  b_cc4  0 cmim_cc4
Vcc6_t    t_cc6    0 dc 0 ac 1
Vcc6_a    a_cc6    0 dc 0
Vcc6_b    b_cc6    0 dc 0
Xcc6      t_cc6    a_cc6  b_cc6  0 cmim_cc6
Vside4_t  t_side4  0 dc 0 ac 1
Vside4_a  a_side4  0 dc 0
Vside4_b  b_side4  0 dc 0
Xside4    t_side4  a_side4 b_side4 0 cmim_side4

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_cmim_cc2_a_ff   = imag(i(vcc2_a))   / omega * 1e15
let c_cmim_cc2_b_ff   = imag(i(vcc2_b))   / omega * 1e15
let c_cmim_cc4_a_ff   = imag(i(vcc4_a))   / omega * 1e15
let c_cmim_cc4_b_ff   = imag(i(vcc4_b))   / omega * 1e15
let c_cmim_cc6_a_ff   = imag(i(vcc6_a))   / omega * 1e15
let c_cmim_cc6_b_ff   = imag(i(vcc6_b))   / omega * 1e15
let c_cmim_side4_a_ff = imag(i(vside4_a)) / omega * 1e15
let c_cmim_side4_b_ff = imag(i(vside4_b)) / omega * 1e15
print c_cmim_cc2_a_ff c_cmim_cc2_b_ff c_cmim_cc4_a_ff c_cmim_cc4_b_ff
print c_cmim_cc6_a_ff c_cmim_cc6_b_ff c_cmim_side4_a_ff c_cmim_side4_b_ff
.endc
.end
