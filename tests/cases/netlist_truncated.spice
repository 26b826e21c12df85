* =============================================================================
* netlist_truncated.spice : dant_w20 netlist cut off inside its instance
* =============================================================================

.subckt dant_w20 A C
xD0
+ A C
+ dantenna
+ w='20u' l=
