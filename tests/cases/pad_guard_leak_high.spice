* =============================================================================
* pad_guard_leak_high.spice : pad current larger with PAD at the supply
* =============================================================================

.subckt pad_guard PAD VDD VSS
R0  PAD  VDD  2G
R1  PAD  VSS  1G
.ends pad_guard
