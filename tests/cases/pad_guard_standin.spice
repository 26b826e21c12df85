* hand-written stand-in of pad_guard for bench tests, kit devices only
* =============================================================================
* pad_guard_standin.spice : resistor-diode input cell, probe counts
* =============================================================================

.subckt pad_guard PAD VDD VSS

* pad diode, P side
XDP1_0  X    PAD  VSS  diodevdd_4kv
XDP1_1  X    PAD  VSS  diodevdd_4kv

* backing diode, P side
XDN1_0  VDD  X    VSS  diodevdd_4kv
XDN1_1  VDD  X    VSS  diodevdd_4kv
XDN1_2  VDD  X    VSS  diodevdd_4kv
XDN1_3  VDD  X    VSS  diodevdd_4kv
XDN1_4  VDD  X    VSS  diodevdd_4kv
XDN1_5  VDD  X    VSS  diodevdd_4kv
XDN1_6  VDD  X    VSS  diodevdd_4kv
XDN1_7  VDD  X    VSS  diodevdd_4kv

* backing resistor, P side
XRP     X    VDD  VSS  rppd w=1u l=3.6u

* pad diode, N side
XDN2_0  VDD  PAD  Y    diodevss_4kv
XDN2_1  VDD  PAD  Y    diodevss_4kv

* backing diode, N side
XDP2_0  VDD  Y    VSS  diodevss_4kv
XDP2_1  VDD  Y    VSS  diodevss_4kv
XDP2_2  VDD  Y    VSS  diodevss_4kv
XDP2_3  VDD  Y    VSS  diodevss_4kv
XDP2_4  VDD  Y    VSS  diodevss_4kv
XDP2_5  VDD  Y    VSS  diodevss_4kv
XDP2_6  VDD  Y    VSS  diodevss_4kv
XDP2_7  VDD  Y    VSS  diodevss_4kv

* backing resistor, N side
XRN     Y    VSS  VSS  rppd w=1u l=3.6u

.ends pad_guard
