* =============================================================================
* pad_guard_cap_rising.spice : pad junction to VDD, capacitance rises with bias
* =============================================================================

.subckt pad_guard PAD VDD VSS
XD0  VDD  PAD  VSS  diodevdd_4kv
.ends pad_guard
