* dpant_min
.subckt dpant_min A C SUB
XD0 A C dpantenna w=0.48u l=0.48u
.ends
