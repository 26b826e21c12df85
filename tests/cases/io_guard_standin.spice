* hand-written stand-in of io_guard for bench tests, kit devices only
* =============================================================================
* io_guard_standin.spice : input cell and gate-on-drain rail clamp
* =============================================================================

.subckt io_guard PAD VDD VSS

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

* rail clamp, gate on drain
XMESD   VDD  VDD  VSS  VSS  sg13_hv_nmos w=3000u l=0.45u ng=60

.ends io_guard
