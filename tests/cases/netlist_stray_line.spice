* =============================================================================
* netlist_stray_line.spice : dant_w20 netlist with a line that is no instance
* =============================================================================

.subckt dant_w20 A C
D0 A C dantenna w=20u l=1.9u
.ends
