* stand-in rail clamp holding a device with no area rate
.SUBCKT rail_clamp
+ VDD VSS 
xM0
+ VDD gate VSS VSS 
+ sg13_hv_nmos
+ w='10u' l='0.45u' ng='1' 
xC0
+ VDD gate 
+ cap_cmim
+ w='10u' l='10u' 
xR0
+ gate VSS 
+ dantenna
+ w='0.5u' l='10u' 
.ENDS
