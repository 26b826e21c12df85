* =============================================================================
* extract_mos_bad_fingers.spice : an hv nMOS with an unreadable finger count
* =============================================================================

.SUBCKT hvn_f4w5
+ D G S B

xM0
+ D G S B
+ sg13_hv_nmos
+ w='20u' l='0.45u' ng='four'

.ENDS
