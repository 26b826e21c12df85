* rppd_long
.subckt rppd_long T1 T2 SUB
XR0 T1 n1 SUB rppd w=0.5u l=20.0u
XR1 n1 n2 SUB rppd w=0.5u l=20.0u
XR2 n2 n3 SUB rppd w=0.5u l=20.0u
XR3 n3 n4 SUB rppd w=0.5u l=20.0u
XR4 n4 n5 SUB rppd w=0.5u l=20.0u
XR5 n5 n6 SUB rppd w=0.5u l=20.0u
XR6 n6 n7 SUB rppd w=0.5u l=20.0u
XR7 n7 n8 SUB rppd w=0.5u l=20.0u
XR8 n8 n9 SUB rppd w=0.5u l=20.0u
XR9 n9 n10 SUB rppd w=0.5u l=20.0u
XR10 n10 n11 SUB rppd w=0.5u l=20.0u
XR11 n11 n12 SUB rppd w=0.5u l=20.0u
XR12 n12 n13 SUB rppd w=0.5u l=20.0u
XR13 n13 n14 SUB rppd w=0.5u l=20.0u
XR14 n14 n15 SUB rppd w=0.5u l=20.0u
XR15 n15 n16 SUB rppd w=0.5u l=20.0u
XR16 n16 n17 SUB rppd w=0.5u l=20.0u
XR17 n17 n18 SUB rppd w=0.5u l=20.0u
XR18 n18 n19 SUB rppd w=0.5u l=20.0u
XR19 n19 n20 SUB rppd w=0.5u l=20.0u
XR20 n20 n21 SUB rppd w=0.5u l=20.0u
XR21 n21 n22 SUB rppd w=0.5u l=20.0u
XR22 n22 n23 SUB rppd w=0.5u l=20.0u
XR23 n23 n24 SUB rppd w=0.5u l=20.0u
XR24 n24 n25 SUB rppd w=0.5u l=20.0u
XR25 n25 n26 SUB rppd w=0.5u l=20.0u
XR26 n26 n27 SUB rppd w=0.5u l=20.0u
XR27 n27 n28 SUB rppd w=0.5u l=20.0u
XR28 n28 n29 SUB rppd w=0.5u l=20.0u
XR29 n29 n30 SUB rppd w=0.5u l=20.0u
XR30 n30 n31 SUB rppd w=0.5u l=20.0u
XR31 n31 T2 SUB rppd w=0.5u l=20.0u
.ends
