review case 4: MESD voltage at the HBM peak current against total width, ss and 125 C
* =============================================================================
* case4_clamp_width.sp : MESD drain voltage at 1.333 A
* =============================================================================

.lib cornerMOShv.lib mos_ss

.param i_hbm = 1.333

* Gate on the drain, so the gate sits at the rail, 50 um fingers
I1000 0 d1000 dc {i_hbm}
X1000 d1000 d1000 0 0 sg13_hv_nmos w=1000u l=0.45u ng=20
I1050 0 d1050 dc {i_hbm}
X1050 d1050 d1050 0 0 sg13_hv_nmos w=1050u l=0.45u ng=21
I1100 0 d1100 dc {i_hbm}
X1100 d1100 d1100 0 0 sg13_hv_nmos w=1100u l=0.45u ng=22
I1500 0 d1500 dc {i_hbm}
X1500 d1500 d1500 0 0 sg13_hv_nmos w=1500u l=0.45u ng=30
I2000 0 d2000 dc {i_hbm}
X2000 d2000 d2000 0 0 sg13_hv_nmos w=2000u l=0.45u ng=40
I3000 0 d3000 dc {i_hbm}
X3000 d3000 d3000 0 0 sg13_hv_nmos w=3000u l=0.45u ng=60
I4000 0 d4000 dc {i_hbm}
X4000 d4000 d4000 0 0 sg13_hv_nmos w=4000u l=0.45u ng=80

* The same widths as parallel single-finger instances (m), which ngspice
* does not simulate like one instance of ng fingers
Im1000 0 dm1000 dc {i_hbm}
Xm1000 dm1000 dm1000 0 0 sg13_hv_nmos w=50u l=0.45u ng=1 m=20
Im1050 0 dm1050 dc {i_hbm}
Xm1050 dm1050 dm1050 0 0 sg13_hv_nmos w=50u l=0.45u ng=1 m=21
Im1100 0 dm1100 dc {i_hbm}
Xm1100 dm1100 dm1100 0 0 sg13_hv_nmos w=50u l=0.45u ng=1 m=22
Im1500 0 dm1500 dc {i_hbm}
Xm1500 dm1500 dm1500 0 0 sg13_hv_nmos w=50u l=0.45u ng=1 m=30
Im2000 0 dm2000 dc {i_hbm}
Xm2000 dm2000 dm2000 0 0 sg13_hv_nmos w=50u l=0.45u ng=1 m=40
Im3000 0 dm3000 dc {i_hbm}
Xm3000 dm3000 dm3000 0 0 sg13_hv_nmos w=50u l=0.45u ng=1 m=60
Im4000 0 dm4000 dc {i_hbm}
Xm4000 dm4000 dm4000 0 0 sg13_hv_nmos w=50u l=0.45u ng=1 m=80

.control
set num_threads=1
option temp=125
op
let v_mesd_1000um_v = v(d1000)
let v_mesd_1050um_v = v(d1050)
let v_mesd_1100um_v = v(d1100)
let v_mesd_1500um_v = v(d1500)
let v_mesd_2000um_v = v(d2000)
let v_mesd_3000um_v = v(d3000)
let v_mesd_4000um_v = v(d4000)
print v_mesd_1000um_v v_mesd_1050um_v v_mesd_1100um_v v_mesd_1500um_v
print v_mesd_2000um_v v_mesd_3000um_v v_mesd_4000um_v
let v_mesd_m_1000um_v = v(dm1000)
let v_mesd_m_1050um_v = v(dm1050)
let v_mesd_m_1100um_v = v(dm1100)
let v_mesd_m_1500um_v = v(dm1500)
let v_mesd_m_2000um_v = v(dm2000)
let v_mesd_m_3000um_v = v(dm3000)
let v_mesd_m_4000um_v = v(dm4000)
print v_mesd_m_1000um_v v_mesd_m_1050um_v v_mesd_m_1100um_v v_mesd_m_1500um_v
print v_mesd_m_2000um_v v_mesd_m_3000um_v v_mesd_m_4000um_v
.endc
.end
