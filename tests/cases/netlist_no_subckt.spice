* =============================================================================
* netlist_no_subckt.spice : dant_w20 netlist with its subcircuit commented out
* =============================================================================

* .subckt dant_w20 A C
* XD0 A C dantenna w=20u l=1.9u
* .ends
