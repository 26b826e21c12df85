* =============================================================================
* netlist_no_fingers.spice : hvn_f4w5 netlist whose MOS lacks ng
* =============================================================================

.subckt hvn_f4w5 D G S B
XM0 D G S B sg13_hv_nmos w=20u l=0.45u
.ends
