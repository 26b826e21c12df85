* dant_w60
.subckt dant_w60 A C
XD0 A C dantenna w=60.0u l=1.9u
.ends
