* =============================================================================
* pad_guard_leaky.spice : pad on 20 Ohm to VDD, junctions to VSS
* =============================================================================

.subckt pad_guard PAD VDD VSS
R0  PAD  VDD  20
XD0  VDD  PAD  VSS  diodevss_4kv
XD1  VDD  PAD  VSS  diodevss_4kv
XD2  VDD  PAD  VSS  diodevss_4kv
XD3  VDD  PAD  VSS  diodevss_4kv
XD4  VDD  PAD  VSS  diodevss_4kv
XD5  VDD  PAD  VSS  diodevss_4kv
XD6  VDD  PAD  VSS  diodevss_4kv
XD7  VDD  PAD  VSS  diodevss_4kv
.ends pad_guard
