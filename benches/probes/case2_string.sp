review case 2: trigger string leakage at 125 C and onset at -40 C, diode against substrate PNP
* =============================================================================
* case2_string.sp : string leakage and onset, dpantenna, pnpMPA, MOS
* =============================================================================

.lib cornerDIO.lib   dio_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerMOShv.lib mos_tt

* -----------------------------------------------------------------------------
* Stages
* -----------------------------------------------------------------------------

.subckt diode_stage anode cathode
X1 anode cathode dpantenna w=10u l=10u
.ends

* 10 x 10 um emitter, collector area and perimeter from the pnpMPA PCell rules
.subckt pnp_stage emitter base
X1 0 base emitter pnpMPA a=100p p=40u ac=255p pc=66.6u
.ends

* ngspice scales the pnpMPA base-collector reverse current with the square of
* a, so the same emitter area is also drawn as 50 of the card's 2 um2 devices
.subckt pnp_unit_stage emitter base
X1 0 base emitter pnpMPA m=50
.ends

* Collector on its own base, so no current is lost to VSS
.subckt pnp_diode_stage emitter base
X1 base base emitter pnpMPA a=100p p=40u ac=255p pc=66.6u
.ends

* nMOS bulk on VSS, pMOS bulk on its own source
.subckt nmos_stage anode cathode w=1u l=1u
X1 anode anode cathode 0 sg13_hv_nmos w={w} l={l} ng=1
.ends
.subckt pmos_stage anode cathode w=1u l=1u
X1 cathode cathode anode anode sg13_hv_pmos w={w} l={l} ng=1
.ends

Vtop top 0 dc 3.6

* -----------------------------------------------------------------------------
* n-well to substrate leakage of one stage at 1 V
* -----------------------------------------------------------------------------

Vnwell_single nwell_single 0 dc 1
Xnwell_single 0 nwell_single nwell_single pnpMPA a=100p p=40u ac=255p pc=66.6u
Vnwell_unit   nwell_unit 0 dc 1
Xnwell_unit   0 nwell_unit nwell_unit pnpMPA m=50

* -----------------------------------------------------------------------------
* dpantenna strings
* -----------------------------------------------------------------------------

Vdiode5    top d5_0 0
Xd5_1      d5_0  d5_1  diode_stage
Xd5_2      d5_1  d5_2  diode_stage
Xd5_3      d5_2  d5_3  diode_stage
Xd5_4      d5_3  d5_4  diode_stage
Xd5_5      d5_4  0     diode_stage

Vdiode6    top d6_0 0
Xd6_1      d6_0  d6_1  diode_stage
Xd6_2      d6_1  d6_2  diode_stage
Xd6_3      d6_2  d6_3  diode_stage
Xd6_4      d6_3  d6_4  diode_stage
Xd6_5      d6_4  d6_5  diode_stage
Xd6_6      d6_5  0     diode_stage

Vdiode7    top d7_0 0
Xd7_1      d7_0  d7_1  diode_stage
Xd7_2      d7_1  d7_2  diode_stage
Xd7_3      d7_2  d7_3  diode_stage
Xd7_4      d7_3  d7_4  diode_stage
Xd7_5      d7_4  d7_5  diode_stage
Xd7_6      d7_5  d7_6  diode_stage
Xd7_7      d7_6  0     diode_stage

* -----------------------------------------------------------------------------
* pnpMPA strings of one 100 um2 device a stage, collectors on VSS
* -----------------------------------------------------------------------------

Vpnp5      top q5_0 0
Xq5_1      q5_0  q5_1  pnp_stage
Xq5_2      q5_1  q5_2  pnp_stage
Xq5_3      q5_2  q5_3  pnp_stage
Xq5_4      q5_3  q5_4  pnp_stage
Xq5_5      q5_4  q5_5  pnp_stage
Vpnp5_out  q5_5 0 0

Vpnp6      top q6_0 0
Xq6_1      q6_0  q6_1  pnp_stage
Xq6_2      q6_1  q6_2  pnp_stage
Xq6_3      q6_2  q6_3  pnp_stage
Xq6_4      q6_3  q6_4  pnp_stage
Xq6_5      q6_4  q6_5  pnp_stage
Xq6_6      q6_5  q6_6  pnp_stage
Vpnp6_out  q6_6 0 0

Vpnp7      top q7_0 0
Xq7_1      q7_0  q7_1  pnp_stage
Xq7_2      q7_1  q7_2  pnp_stage
Xq7_3      q7_2  q7_3  pnp_stage
Xq7_4      q7_3  q7_4  pnp_stage
Xq7_5      q7_4  q7_5  pnp_stage
Xq7_6      q7_5  q7_6  pnp_stage
Xq7_7      q7_6  q7_7  pnp_stage
Vpnp7_out  q7_7 0 0

* -----------------------------------------------------------------------------
* pnpMPA strings of fifty 2 um2 devices a stage, collectors on VSS
* -----------------------------------------------------------------------------

Vunit5     top u5_0 0
Xu5_1      u5_0  u5_1  pnp_unit_stage
Xu5_2      u5_1  u5_2  pnp_unit_stage
Xu5_3      u5_2  u5_3  pnp_unit_stage
Xu5_4      u5_3  u5_4  pnp_unit_stage
Xu5_5      u5_4  u5_5  pnp_unit_stage
Vunit5_out u5_5 0 0

Vunit6     top u6_0 0
Xu6_1      u6_0  u6_1  pnp_unit_stage
Xu6_2      u6_1  u6_2  pnp_unit_stage
Xu6_3      u6_2  u6_3  pnp_unit_stage
Xu6_4      u6_3  u6_4  pnp_unit_stage
Xu6_5      u6_4  u6_5  pnp_unit_stage
Xu6_6      u6_5  u6_6  pnp_unit_stage
Vunit6_out u6_6 0 0

Vunit7     top u7_0 0
Xu7_1      u7_0  u7_1  pnp_unit_stage
Xu7_2      u7_1  u7_2  pnp_unit_stage
Xu7_3      u7_2  u7_3  pnp_unit_stage
Xu7_4      u7_3  u7_4  pnp_unit_stage
Xu7_5      u7_4  u7_5  pnp_unit_stage
Xu7_6      u7_5  u7_6  pnp_unit_stage
Xu7_7      u7_6  u7_7  pnp_unit_stage
Vunit7_out u7_7 0 0

* -----------------------------------------------------------------------------
* pnpMPA strings with collectors on their own bases
* -----------------------------------------------------------------------------

Vpnpdiode5 top p5_0 0
Xp5_1      p5_0  p5_1  pnp_diode_stage
Xp5_2      p5_1  p5_2  pnp_diode_stage
Xp5_3      p5_2  p5_3  pnp_diode_stage
Xp5_4      p5_3  p5_4  pnp_diode_stage
Xp5_5      p5_4  0     pnp_diode_stage

Vpnpdiode6 top p6_0 0
Xp6_1      p6_0  p6_1  pnp_diode_stage
Xp6_2      p6_1  p6_2  pnp_diode_stage
Xp6_3      p6_2  p6_3  pnp_diode_stage
Xp6_4      p6_3  p6_4  pnp_diode_stage
Xp6_5      p6_4  p6_5  pnp_diode_stage
Xp6_6      p6_5  0     pnp_diode_stage

Vpnpdiode7 top p7_0 0
Xp7_1      p7_0  p7_1  pnp_diode_stage
Xp7_2      p7_1  p7_2  pnp_diode_stage
Xp7_3      p7_2  p7_3  pnp_diode_stage
Xp7_4      p7_3  p7_4  pnp_diode_stage
Xp7_5      p7_4  p7_5  pnp_diode_stage
Xp7_6      p7_5  p7_6  pnp_diode_stage
Xp7_7      p7_6  0     pnp_diode_stage

* -----------------------------------------------------------------------------
* Diode-connected hv MOS strings of four
* -----------------------------------------------------------------------------

Vnmos_w1l1 top n11_0 0
Xn11_1     n11_0 n11_1 nmos_stage w=1u l=1u
Xn11_2     n11_1 n11_2 nmos_stage w=1u l=1u
Xn11_3     n11_2 n11_3 nmos_stage w=1u l=1u
Xn11_4     n11_3 0     nmos_stage w=1u l=1u

Vnmos_w1l2 top n12_0 0
Xn12_1     n12_0 n12_1 nmos_stage w=1u l=2u
Xn12_2     n12_1 n12_2 nmos_stage w=1u l=2u
Xn12_3     n12_2 n12_3 nmos_stage w=1u l=2u
Xn12_4     n12_3 0     nmos_stage w=1u l=2u

Vpmos_w1l1 top m11_0 0
Xm11_1     m11_0 m11_1 pmos_stage w=1u l=1u
Xm11_2     m11_1 m11_2 pmos_stage w=1u l=1u
Xm11_3     m11_2 m11_3 pmos_stage w=1u l=1u
Xm11_4     m11_3 0     pmos_stage w=1u l=1u

Vpmos_w1l2 top m12_0 0
Xm12_1     m12_0 m12_1 pmos_stage w=1u l=2u
Xm12_2     m12_1 m12_2 pmos_stage w=1u l=2u
Xm12_3     m12_2 m12_3 pmos_stage w=1u l=2u
Xm12_4     m12_3 0     pmos_stage w=1u l=2u

.control
set num_threads=1
save all
+ @q.xq5_1.x1.qpnpmpa[ic] @q.xq5_1.x1.qpnpmpa[ib] @q.xq5_5.x1.qpnpmpa[ic] @q.xq5_5.x1.qpnpmpa[ib]
+ @q.xq6_1.x1.qpnpmpa[ic] @q.xq6_1.x1.qpnpmpa[ib] @q.xq6_6.x1.qpnpmpa[ic] @q.xq6_6.x1.qpnpmpa[ib]
+ @q.xq7_1.x1.qpnpmpa[ic] @q.xq7_1.x1.qpnpmpa[ib] @q.xq7_7.x1.qpnpmpa[ic] @q.xq7_7.x1.qpnpmpa[ib]
+ @q.xu5_1.x1.qpnpmpa[ic] @q.xu5_1.x1.qpnpmpa[ib] @q.xu5_5.x1.qpnpmpa[ic] @q.xu5_5.x1.qpnpmpa[ib]
+ @q.xu6_1.x1.qpnpmpa[ic] @q.xu6_1.x1.qpnpmpa[ib] @q.xu6_6.x1.qpnpmpa[ic] @q.xu6_6.x1.qpnpmpa[ib]
+ @q.xu7_1.x1.qpnpmpa[ic] @q.xu7_1.x1.qpnpmpa[ib] @q.xu7_7.x1.qpnpmpa[ic] @q.xu7_7.x1.qpnpmpa[ib]

* ---- leakage at 3.6 V and 125 C ----------------------------------------------

option temp=125
op
let leak_diode5_ua         = i(vdiode5) * 1e6
let leak_diode6_ua         = i(vdiode6) * 1e6
let leak_diode7_ua         = i(vdiode7) * 1e6
let leak_pnp5_ua           = i(vpnp5) * 1e6
let leak_pnp6_ua           = i(vpnp6) * 1e6
let leak_pnp7_ua           = i(vpnp7) * 1e6
let collector_pnp5_ua      = (i(vpnp5) - i(vpnp5_out)) * 1e6
let collector_pnp6_ua      = (i(vpnp6) - i(vpnp6_out)) * 1e6
let collector_pnp7_ua      = (i(vpnp7) - i(vpnp7_out)) * 1e6
let out_pnp5_ua            = i(vpnp5_out) * 1e6
let out_pnp6_ua            = i(vpnp6_out) * 1e6
let out_pnp7_ua            = i(vpnp7_out) * 1e6
let beta_first_pnp5        = @q.xq5_1.x1.qpnpmpa[ic] / @q.xq5_1.x1.qpnpmpa[ib]
let beta_last_pnp5         = @q.xq5_5.x1.qpnpmpa[ic] / @q.xq5_5.x1.qpnpmpa[ib]
let beta_first_pnp6        = @q.xq6_1.x1.qpnpmpa[ic] / @q.xq6_1.x1.qpnpmpa[ib]
let beta_last_pnp6         = @q.xq6_6.x1.qpnpmpa[ic] / @q.xq6_6.x1.qpnpmpa[ib]
let beta_first_pnp7        = @q.xq7_1.x1.qpnpmpa[ic] / @q.xq7_1.x1.qpnpmpa[ib]
let beta_last_pnp7         = @q.xq7_7.x1.qpnpmpa[ic] / @q.xq7_7.x1.qpnpmpa[ib]
let leak_unit5_ua          = i(vunit5) * 1e6
let leak_unit6_ua          = i(vunit6) * 1e6
let leak_unit7_ua          = i(vunit7) * 1e6
let collector_unit5_ua     = (i(vunit5) - i(vunit5_out)) * 1e6
let collector_unit6_ua     = (i(vunit6) - i(vunit6_out)) * 1e6
let collector_unit7_ua     = (i(vunit7) - i(vunit7_out)) * 1e6
let out_unit5_ua           = i(vunit5_out) * 1e6
let out_unit6_ua           = i(vunit6_out) * 1e6
let out_unit7_ua           = i(vunit7_out) * 1e6
let beta_first_unit5       = @q.xu5_1.x1.qpnpmpa[ic] / @q.xu5_1.x1.qpnpmpa[ib]
let beta_last_unit5        = @q.xu5_5.x1.qpnpmpa[ic] / @q.xu5_5.x1.qpnpmpa[ib]
let beta_first_unit6       = @q.xu6_1.x1.qpnpmpa[ic] / @q.xu6_1.x1.qpnpmpa[ib]
let beta_last_unit6        = @q.xu6_6.x1.qpnpmpa[ic] / @q.xu6_6.x1.qpnpmpa[ib]
let beta_first_unit7       = @q.xu7_1.x1.qpnpmpa[ic] / @q.xu7_1.x1.qpnpmpa[ib]
let beta_last_unit7        = @q.xu7_7.x1.qpnpmpa[ic] / @q.xu7_7.x1.qpnpmpa[ib]
let leak_pnpdiode5_ua      = i(vpnpdiode5) * 1e6
let leak_pnpdiode6_ua      = i(vpnpdiode6) * 1e6
let leak_pnpdiode7_ua      = i(vpnpdiode7) * 1e6
let leak_nmos_w1l1_ua      = i(vnmos_w1l1) * 1e6
let leak_nmos_w1l2_ua      = i(vnmos_w1l2) * 1e6
let leak_pmos_w1l1_ua      = i(vpmos_w1l1) * 1e6
let leak_pmos_w1l2_ua      = i(vpmos_w1l2) * 1e6
print leak_diode5_ua leak_diode6_ua leak_diode7_ua
print leak_pnp5_ua leak_pnp6_ua leak_pnp7_ua
print collector_pnp5_ua collector_pnp6_ua collector_pnp7_ua
print out_pnp5_ua out_pnp6_ua out_pnp7_ua
print beta_first_pnp5 beta_last_pnp5 beta_first_pnp6 beta_last_pnp6 beta_first_pnp7 beta_last_pnp7
print leak_unit5_ua leak_unit6_ua leak_unit7_ua
print collector_unit5_ua collector_unit6_ua collector_unit7_ua
print out_unit5_ua out_unit6_ua out_unit7_ua
print beta_first_unit5 beta_last_unit5 beta_first_unit6 beta_last_unit6 beta_first_unit7 beta_last_unit7
print leak_pnpdiode5_ua leak_pnpdiode6_ua leak_pnpdiode7_ua
print leak_nmos_w1l1_ua leak_nmos_w1l2_ua leak_pmos_w1l1_ua leak_pmos_w1l2_ua
let nwell_single_na        = i(vnwell_single) * -1e9
let nwell_unit_na          = i(vnwell_unit) * -1e9
print nwell_single_na nwell_unit_na

* ---- onset at 8 uA and -40 C ------------------------------------------------

* The sweep's first point needs the transient fallback after gmin and source
* stepping fail at -40 C
option temp=-40
dc vtop 0 12 5m

* PNP strings are read at 8 uA leaving the last base, the current a trigger
* resistor would see, and the unit strings also at 8 uA drawn from the top
meas dc onset_diode5_v        find v(top) when i(vdiode5)=8u
meas dc onset_diode6_v        find v(top) when i(vdiode6)=8u
meas dc onset_diode7_v        find v(top) when i(vdiode7)=8u
meas dc onset_pnp5_out_v      find v(top) when i(vpnp5_out)=8u
meas dc onset_pnp6_out_v      find v(top) when i(vpnp6_out)=8u
meas dc onset_pnp7_out_v      find v(top) when i(vpnp7_out)=8u
meas dc onset_unit5_out_v     find v(top) when i(vunit5_out)=8u
meas dc onset_unit6_out_v     find v(top) when i(vunit6_out)=8u
meas dc onset_unit7_out_v     find v(top) when i(vunit7_out)=8u
meas dc onset_unit5_top_v     find v(top) when i(vunit5)=8u
meas dc onset_unit6_top_v     find v(top) when i(vunit6)=8u
meas dc onset_unit7_top_v     find v(top) when i(vunit7)=8u
meas dc onset_pnpdiode5_v     find v(top) when i(vpnpdiode5)=8u
meas dc onset_pnpdiode6_v     find v(top) when i(vpnpdiode6)=8u
meas dc onset_pnpdiode7_v     find v(top) when i(vpnpdiode7)=8u
meas dc onset_nmos_w1l1_v     find v(top) when i(vnmos_w1l1)=8u
meas dc onset_nmos_w1l2_v     find v(top) when i(vnmos_w1l2)=8u
meas dc onset_pmos_w1l1_v     find v(top) when i(vpmos_w1l1)=8u
meas dc onset_pmos_w1l2_v     find v(top) when i(vpmos_w1l2)=8u

* ---- beta at the onset of the six-stage unit string ---------------------------

alter vtop dc = onset_unit6_out_v
op
let beta_first_unit6_cold  = @q.xu6_1.x1.qpnpmpa[ic] / @q.xu6_1.x1.qpnpmpa[ib]
let beta_last_unit6_cold   = @q.xu6_6.x1.qpnpmpa[ic] / @q.xu6_6.x1.qpnpmpa[ib]
print beta_first_unit6_cold beta_last_unit6_cold
.endc
.end
