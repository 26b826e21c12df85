* hand-written pad_guard wiring for tests, garbled: R5 has no value
* =============================================================================
* pad_wiring_garbled.spice : a resistor line without its value
* =============================================================================

* substrate: VSS
.subckt pad_guard PAD VDD VSS
XDP10 X_DP10 PAD_DP10 VSS diodevdd_4kv
XDP11 X_DP11 PAD_DP11 VSS diodevdd_2kv
XDN10 VDD_DN10 X_DN10 VSS diodevdd_4kv
XDN20 VDD Y_DN20 PAD_DN20 idiodevss_4kv
XDP20 VDD Y_DP20 VSS_DP20 diodevss_4kv
XRP0 X_RP0 VDD VSS rppd w=1u l=3.6u b=0
R1 PAD PAD_DP10 0.2
R2 PAD PAD_DP11 0.2
R3 X X_DP10 0.1
R4 X X_DP11 0.1
R5 X X_DN10
R6 X_DN10 X_RP0 1
R7 VDD VDD_1 0.2
R8 VDD_1 VDD_DN10 0.2
R9 VDD VDD_DN10 0.4
R10 VSS VSS_DP20 0.5
R11 Y_DP20 Y_DN20 250m
R12 PAD PAD_DN20 0.1
C1 PAD VSS 10f
.ends pad_guard
