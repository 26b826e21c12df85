* =============================================================================
* netlist_drifted.spice : dant_w20 netlist carrying the dant_w40 width
* =============================================================================

.subckt dant_w20 A C
XD0 A C dantenna w=40u l=1.9u
.ends
