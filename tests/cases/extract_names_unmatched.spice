* =============================================================================
* extract_names_unmatched.spice : pad_guard_esd with D_P2_4 moved from Y to X
* =============================================================================

.SUBCKT pad_guard
+ PAD VDD VSS 
* No parameters

xD_P1_0
+ X PAD VSS 
+ diodevdd_4kv
* No parameters


xD_P1_1
+ X PAD VSS 
+ diodevdd_2kv
* No parameters


xD_N1_0
+ VDD X VSS 
+ diodevdd_4kv
* No parameters


xD_N1_1
+ VDD X VSS 
+ diodevdd_4kv
* No parameters


xD_N1_2
+ VDD X VSS 
+ diodevdd_4kv
* No parameters


xD_N1_3
+ VDD X VSS 
+ diodevdd_4kv
* No parameters


xD_N1_4
+ VDD X VSS 
+ diodevdd_4kv
* No parameters


xD_N2_0
+ VDD Y PAD 
+ idiodevss_4kv
* No parameters


xD_P2_0
+ VDD Y VSS 
+ diodevss_4kv
* No parameters


xD_P2_1
+ VDD Y VSS 
+ diodevss_4kv
* No parameters


xD_P2_2
+ VDD Y VSS 
+ diodevss_4kv
* No parameters


xD_P2_3
+ VDD Y VSS 
+ diodevss_4kv
* No parameters


xD_P2_4
+ VDD X VSS 
+ diodevss_4kv
* No parameters


xR_P_0
+ X VDD VSS 
+ rppd
+ w='1u' l='3.6u' 

xR_N_0
+ Y VSS VSS 
+ rppd
+ w='1u' l='3.6u' 

.ENDS

