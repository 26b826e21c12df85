* =============================================================================
* netlist_multiplier.spice : dant_x16 netlist using m= on the kit subcircuit
* =============================================================================

.subckt dant_x16 A C
XD0 A C dantenna w=3.75u l=1.9u m=16
.ends
