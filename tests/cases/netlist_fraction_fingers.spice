* =============================================================================
* netlist_fraction_fingers.spice : hvn_f4w5 netlist with a fractional finger count
* =============================================================================

.subckt hvn_f4w5 D G S B
XM0 D G S B sg13_hv_nmos w=20u l=0.45u ng=2.5
.ends
