* dant_min
.subckt dant_min A C
XD0 A C dantenna w=0.48u l=0.48u
.ends
