* =============================================================================
* netlist_unreadable_size.spice : dant_w20 netlist whose width is no number
* =============================================================================

.subckt dant_w20 A C
XD0 A C dantenna w='twenty' l=1.9u
.ends
