* dant_x16
.subckt dant_x16 A C
XD0 A C dantenna w=3.75u l=1.9u
XD1 A C dantenna w=3.75u l=1.9u
XD2 A C dantenna w=3.75u l=1.9u
XD3 A C dantenna w=3.75u l=1.9u
XD4 A C dantenna w=3.75u l=1.9u
XD5 A C dantenna w=3.75u l=1.9u
XD6 A C dantenna w=3.75u l=1.9u
XD7 A C dantenna w=3.75u l=1.9u
XD8 A C dantenna w=3.75u l=1.9u
XD9 A C dantenna w=3.75u l=1.9u
XD10 A C dantenna w=3.75u l=1.9u
XD11 A C dantenna w=3.75u l=1.9u
XD12 A C dantenna w=3.75u l=1.9u
XD13 A C dantenna w=3.75u l=1.9u
XD14 A C dantenna w=3.75u l=1.9u
XD15 A C dantenna w=3.75u l=1.9u
.ends
