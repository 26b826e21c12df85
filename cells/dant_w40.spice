* dant_w40
.subckt dant_w40 A C
XD0 A C dantenna w=40.0u l=1.9u
.ends
