* dpant_w40
.subckt dpant_w40 A C SUB
XD0 A C dpantenna w=40.0u l=1.9u
.ends
