* =============================================================================
* pad_guard_leak_low.spice : pad current larger with PAD at 0 V
* =============================================================================

.subckt pad_guard PAD VDD VSS
R0  PAD  VDD  1G
R1  PAD  VSS  2G
.ends pad_guard
