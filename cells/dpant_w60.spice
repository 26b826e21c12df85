* dpant_w60
.subckt dpant_w60 A C SUB
XD0 A C dpantenna w=60.0u l=1.9u
.ends
