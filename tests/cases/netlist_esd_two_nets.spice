* =============================================================================
* netlist_esd_two_nets.spice : esd_vdd4_x1 netlist with the VSS terminal left off
* =============================================================================

.subckt esd_vdd4_x1 VDD PAD VSS
XD0 VDD PAD diodevdd_4kv
.ends
