* =============================================================================
* extract_names_parallel.spice : two rppd paths in parallel, inner nets alike
* =============================================================================

.SUBCKT parallel
+ T1 T2 SUB

xR0
+ T1 n1 SUB
+ rppd
+ w='1u' l='4u'

xR1
+ n1 T2 SUB
+ rppd
+ w='1u' l='4u'

xR2
+ T1 n2 SUB
+ rppd
+ w='1u' l='4u'

xR3
+ n2 T2 SUB
+ rppd
+ w='1u' l='4u'

.ENDS
