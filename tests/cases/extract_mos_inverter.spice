* =============================================================================
* extract_mos_inverter.spice : an hv inverter of four-finger devices, output unlabelled
* =============================================================================

.SUBCKT inverter
+ A VDD VSS

xMN
+ Y A VSS VSS
+ sg13_hv_nmos
+ w='20u' l='0.45u' ng='4'

xMP
+ Y A VDD VDD
+ sg13_hv_pmos
+ w='40u' l='0.45u' ng='4'

.ENDS
