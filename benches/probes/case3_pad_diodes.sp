review case 3: pad diode forward voltage, capacitance and leakage, ESD against antenna diodes
* =============================================================================
* case3_pad_diodes.sp : pad diode figures, diodevdd_4kv to dantenna
* =============================================================================

.lib cornerDIO.lib dio_tt

.param i_hbm = 1.333

* -----------------------------------------------------------------------------
* Forward voltage at the HBM peak current
* -----------------------------------------------------------------------------

* diodevdd_4kv conducts PAD to VDD, diodevss_4kv conducts VSS to PAD
Ifwd_vdd   0 fwd_vdd_pad dc {i_hbm}
Xfwd_vdd   0 fwd_vdd_pad 0 diodevdd_4kv
Ifwd_vss   fwd_vss_pad 0 dc {i_hbm}
Xfwd_vss   0 fwd_vss_pad 0 diodevss_4kv
Ifwd_dpant 0 fwd_dpant dc {i_hbm}
Xfwd_dpant fwd_dpant 0 dpantenna w=60u l=1.9u
Ifwd_dant  0 fwd_dant dc {i_hbm}
Xfwd_dant  fwd_dant 0 dantenna w=60u l=1.9u

* Minimum-width strips of about 300 fF, where the perimeter share is largest
Ifwd_dpant_strip 0 fwd_dpant_strip dc {i_hbm}
Xfwd_dpant_strip fwd_dpant_strip 0 dpantenna w=0.48u l=600u
Ifwd_dant_strip  0 fwd_dant_strip dc {i_hbm}
Xfwd_dant_strip  fwd_dant_strip 0 dantenna w=0.48u l=600u

* -----------------------------------------------------------------------------
* Zero-bias capacitance seen from the pad
* -----------------------------------------------------------------------------

Vcap_vdd         cap_vdd 0 dc 0 ac 1
Xcap_vdd         0 cap_vdd 0 diodevdd_4kv
Vcap_vss         cap_vss 0 dc 0 ac 1
Xcap_vss         0 cap_vss 0 diodevss_4kv
Vcap_dpant       cap_dpant 0 dc 0 ac 1
Xcap_dpant       cap_dpant 0 dpantenna w=60u l=1.9u
Vcap_dant        cap_dant 0 dc 0 ac 1
Xcap_dant        0 cap_dant dantenna w=60u l=1.9u
Vcap_dpant_strip cap_dpant_strip 0 dc 0 ac 1
Xcap_dpant_strip cap_dpant_strip 0 dpantenna w=0.48u l=600u
Vcap_dant_strip  cap_dant_strip 0 dc 0 ac 1
Xcap_dant_strip  0 cap_dant_strip dantenna w=0.48u l=600u

* -----------------------------------------------------------------------------
* Reverse leakage at 3.6 V
* -----------------------------------------------------------------------------

* VDD of both ESD diodes at 3.6 V, with the pad at 0 V for diodevdd_4kv and
* at 3.6 V for diodevss_4kv
Vrail_vdd   rail_vdd 0 dc 3.6
Vleak_vdd   leak_vdd_pad 0 dc 0
Xleak_vdd   rail_vdd leak_vdd_pad 0 diodevdd_4kv
Vrail_vss   rail_vss 0 dc 3.6
Vleak_vss   leak_vss_pad 0 dc 3.6
Xleak_vss   rail_vss leak_vss_pad 0 diodevss_4kv
Vleak_dpant leak_dpant 0 dc 3.6
Xleak_dpant 0 leak_dpant dpantenna w=60u l=1.9u
Vleak_dant  leak_dant 0 dc 3.6
Xleak_dant  0 leak_dant dantenna w=60u l=1.9u

* -----------------------------------------------------------------------------
* Breakdown of the ESD diode's own VDD to VSS diode
* -----------------------------------------------------------------------------

* PAD on VDD, so only the n-well to substrate diode is biased

Vbreak_10v0  break_10v0 0 dc 10
Xbreak_10v0  break_10v0 break_10v0 0 diodevdd_4kv
Vbreak_10v5  break_10v5 0 dc 10.5
Xbreak_10v5  break_10v5 break_10v5 0 diodevdd_4kv
Vbreak_10v75 break_10v75 0 dc 10.75
Xbreak_10v75 break_10v75 break_10v75 0 diodevdd_4kv
Vbreak_11v0  break_11v0 0 dc 11
Xbreak_11v0  break_11v0 break_11v0 0 diodevdd_4kv

.control
set num_threads=1

* ---- forward voltage and capacitance at 27 C ----------------------------------

option temp=27
op
let vf_diodevdd_v          = v(fwd_vdd_pad)
let vf_diodevss_v          = -v(fwd_vss_pad)
let vf_dpant_w60_v         = v(fwd_dpant)
let vf_dant_w60_v          = v(fwd_dant)
let vf_dpant_strip_v       = v(fwd_dpant_strip)
let vf_dant_strip_v        = v(fwd_dant_strip)
print vf_diodevdd_v vf_diodevss_v vf_dpant_w60_v vf_dant_w60_v vf_dpant_strip_v vf_dant_strip_v
let break_10v0_ma          = -i(vbreak_10v0) * 1e3
let break_10v5_ma          = -i(vbreak_10v5) * 1e3
let break_10v75_ma         = -i(vbreak_10v75) * 1e3
let break_11v0_ma          = -i(vbreak_11v0) * 1e3
print break_10v0_ma break_10v5_ma break_10v75_ma break_11v0_ma

ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_diodevdd_ff          = -imag(i(vcap_vdd)) / omega * 1e15
let c_diodevss_ff          = -imag(i(vcap_vss)) / omega * 1e15
let c_dpant_w60_ff         = -imag(i(vcap_dpant)) / omega * 1e15
let c_dant_w60_ff          = -imag(i(vcap_dant)) / omega * 1e15
let c_dpant_strip_ff       = -imag(i(vcap_dpant_strip)) / omega * 1e15
let c_dant_strip_ff        = -imag(i(vcap_dant_strip)) / omega * 1e15
print c_diodevdd_ff c_diodevss_ff c_dpant_w60_ff c_dant_w60_ff c_dpant_strip_ff c_dant_strip_ff

* ---- reverse leakage at 125 C -------------------------------------------------

option temp=125
op
let leak_diodevdd_pad_na   = abs(i(vleak_vdd)) * 1e9
let leak_diodevss_pad_na   = abs(i(vleak_vss)) * 1e9
let leak_dpant_w60_na      = abs(i(vleak_dpant)) * 1e9
let leak_dant_w60_na       = abs(i(vleak_dant)) * 1e9
let leak_diodevdd_rail_na  = abs(i(vrail_vdd)) * 1e9
let leak_diodevss_rail_na  = abs(i(vrail_vss)) * 1e9
print leak_diodevdd_pad_na leak_diodevss_pad_na leak_dpant_w60_na leak_dant_w60_na
print leak_diodevdd_rail_na leak_diodevss_rail_na
.endc
.end
