* rppd_x4
.subckt rppd_x4 T1 T2 SUB
XR0 T1 n1 SUB rppd w=2.0u l=4.0u
XR1 n1 n2 SUB rppd w=2.0u l=4.0u
XR2 n2 n3 SUB rppd w=2.0u l=4.0u
XR3 n3 T2 SUB rppd w=2.0u l=4.0u
.ends
