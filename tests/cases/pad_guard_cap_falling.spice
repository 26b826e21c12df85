* =============================================================================
* pad_guard_cap_falling.spice : pad junction to VSS, capacitance falls with bias
* =============================================================================

.subckt pad_guard PAD VDD VSS
XD0  VDD  PAD  VSS  diodevss_4kv
.ends pad_guard
