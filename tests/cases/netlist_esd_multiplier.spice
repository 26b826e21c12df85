* =============================================================================
* netlist_esd_multiplier.spice : esd_vdd4_x2 netlist using m= on the kit subcircuit
* =============================================================================

.subckt esd_vdd4_x2 VDD PAD VSS
XD0 VDD PAD VSS diodevdd_4kv m=2
.ends
