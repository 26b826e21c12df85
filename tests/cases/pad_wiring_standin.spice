* hand-written stand-in of the extracted pad_guard for tests, not an extraction
* =============================================================================
* pad_wiring_standin.spice : pad_guard_esd with hand wiring resistors
* =============================================================================

* The devices of cells/pad_guard_esd.spice in the extractor's format. Every
* device terminal meets its net through one resistor of 0.1 Ohm on PAD and
* 0.05 Ohm on the other nets. X and Y have no port, so their resistors meet at
* inner nodes named X and Y. The capacitors are round hand values.

* substrate: VSS
.subckt pad_guard PAD VDD VSS

* devices
XDP10  X_DP10    PAD_DP10  VSS_DP10  diodevdd_4kv
XDP11  X_DP11    PAD_DP11  VSS_DP11  diodevdd_2kv
XDN10  VDD_DN10  X_DN10    VSS_DN10  diodevdd_4kv
XDN11  VDD_DN11  X_DN11    VSS_DN11  diodevdd_4kv
XDN12  VDD_DN12  X_DN12    VSS_DN12  diodevdd_4kv
XDN13  VDD_DN13  X_DN13    VSS_DN13  diodevdd_4kv
XDN14  VDD_DN14  X_DN14    VSS_DN14  diodevdd_4kv
XDN15  VDD_DN15  X_DN15    VSS_DN15  diodevdd_4kv
XDN16  VDD_DN16  X_DN16    VSS_DN16  diodevdd_4kv
XDN20  VDD_DN20  Y_DN20    PAD_DN20  idiodevss_4kv
XDP20  VDD_DP20  Y_DP20    VSS_DP20  diodevss_4kv
XDP21  VDD_DP21  Y_DP21    VSS_DP21  diodevss_4kv
XDP22  VDD_DP22  Y_DP22    VSS_DP22  diodevss_4kv
XDP23  VDD_DP23  Y_DP23    VSS_DP23  diodevss_4kv
XDP24  VDD_DP24  Y_DP24    VSS_DP24  diodevss_4kv
XDP25  VDD_DP25  Y_DP25    VSS_DP25  diodevss_4kv
XDP26  VDD_DP26  Y_DP26    VSS_DP26  diodevss_4kv
XRP0   X_RP0     VDD_RP0   VSS_RP0   rppd w=1u l=3.6u b=0
XRN0   Y_RN0     VSS_RN0   VSS_RN0B  rppd w=1u l=3.6u b=0

* wiring
R1   X    X_DP10    0.05
R2   PAD  PAD_DP10  0.1
R3   VSS  VSS_DP10  0.05
R4   X    X_DP11    0.05
R5   PAD  PAD_DP11  0.1
R6   VSS  VSS_DP11  0.05
R7   VDD  VDD_DN10  0.05
R8   X    X_DN10    0.05
R9   VSS  VSS_DN10  0.05
R10  VDD  VDD_DN11  0.05
R11  X    X_DN11    0.05
R12  VSS  VSS_DN11  0.05
R13  VDD  VDD_DN12  0.05
R14  X    X_DN12    0.05
R15  VSS  VSS_DN12  0.05
R16  VDD  VDD_DN13  0.05
R17  X    X_DN13    0.05
R18  VSS  VSS_DN13  0.05
R19  VDD  VDD_DN14  0.05
R20  X    X_DN14    0.05
R21  VSS  VSS_DN14  0.05
R22  VDD  VDD_DN20  0.05
R23  Y    Y_DN20    0.05
R24  PAD  PAD_DN20  0.1
R25  VDD  VDD_DP20  0.05
R26  Y    Y_DP20    0.05
R27  VSS  VSS_DP20  0.05
R28  VDD  VDD_DP21  0.05
R29  Y    Y_DP21    0.05
R30  VSS  VSS_DP21  0.05
R31  VDD  VDD_DP22  0.05
R32  Y    Y_DP22    0.05
R33  VSS  VSS_DP22  0.05
R34  VDD  VDD_DP23  0.05
R35  Y    Y_DP23    0.05
R36  VSS  VSS_DP23  0.05
R37  VDD  VDD_DP24  0.05
R38  Y    Y_DP24    0.05
R39  VSS  VSS_DP24  0.05
R40  X    X_RP0     0.05
R41  VDD  VDD_RP0   0.05
R42  VSS  VSS_RP0   0.05
R43  Y    Y_RN0     0.05
R44  VSS  VSS_RN0   0.05
R45  VSS  VSS_RN0B  0.05
R46  VDD  VDD_DN15  0.05
R47  X    X_DN15  0.05
R48  VSS  VSS_DN15  0.05
R49  VDD  VDD_DN16  0.05
R50  X    X_DN16  0.05
R51  VSS  VSS_DN16  0.05
R52  VDD  VDD_DP25  0.05
R53  Y    Y_DP25  0.05
R54  VSS  VSS_DP25  0.05
R55  VDD  VDD_DP26  0.05
R56  Y    Y_DP26  0.05
R57  VSS  VSS_DP26  0.05

* capacitance
C1   PAD  VSS  40f
C2   VDD  VSS  60f
C3   PAD  VDD  30f
.ends pad_guard
