* rppd_min
.subckt rppd_min T1 T2 SUB
XR0 T1 T2 SUB rppd w=0.5u l=0.5u
.ends
