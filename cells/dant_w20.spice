* dant_w20
.subckt dant_w20 A C
XD0 A C dantenna w=20.0u l=1.9u
.ends
