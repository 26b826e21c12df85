primitives gallery: rppd string resistance at 0.1 V

Vrppd_min  t_rppd_min  0 dc 0.1
Xrppd_min  t_rppd_min  0 0 rppd_min
Vrppd_x4   t_rppd_x4   0 dc 0.1
Xrppd_x4   t_rppd_x4   0 0 rppd_x4
Vrppd_long t_rppd_long 0 dc 0.1
Xrppd_long t_rppd_long 0 0 rppd_long

.control
op
let r_rppd_min_ohm  = 0.1 / -i(vrppd_min)
let r_rppd_x4_ohm   = 0.1 / -i(vrppd_x4)
let r_rppd_long_ohm = 0.1 / -i(vrppd_long)
print r_rppd_min_ohm r_rppd_x4_ohm r_rppd_long_ohm
.endc
.end
