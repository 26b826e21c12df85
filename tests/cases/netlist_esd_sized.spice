* =============================================================================
* netlist_esd_sized.spice : esd_vdd4_x1 netlist giving the ESD diode a size
* =============================================================================

.subckt esd_vdd4_x1 VDD PAD VSS
XD0 VDD PAD VSS diodevdd_4kv w=10u
.ends
