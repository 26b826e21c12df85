* =============================================================================
* netlist_bare_metres.spice : dant_w20 netlist with sizes written in metres
* =============================================================================

.subckt dant_w20 A C
XD0 A C dantenna w=20 l=1.9
.ends
