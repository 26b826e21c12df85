* dpant_w20
.subckt dpant_w20 A C SUB
XD0 A C dpantenna w=20.0u l=1.9u
.ends
