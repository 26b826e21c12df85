* =============================================================================
* extract_names_no_cell.spice : pad_guard_esd with its subcircuit renamed
* =============================================================================

.SUBCKT pad_guard_other
+ PAD VDD VSS

xD_P1_0
+ X PAD VSS
+ diodevdd_4kv

.ENDS
