* idiodevss_4kv for ngspice, the isolated diodevss that the kit's LVS deck extracts
* =============================================================================
* idiodevss.lib : diodevss_4kv over nBuLay, kit junction and isolbox
* =============================================================================

* Composed of the kit's diodevss_mod junction at its diodevss_4kv area and pj, and the kit's isolbox at the drawn size.

* Load cornerDIO.lib first (.lib cornerDIO.lib dio_tt), which holds both cards.
* The pins follow the deck's C B E: the isolation's n+ ring, the isolated
* p-well's p+ comb, the n+ cathode comb.
* The isolbox's substrate terminal is node 0, because the deck's device has no
* substrate pin and the deck extracts no isolbox beside it. A bench must hold
* the cell's VSS at node 0. With VSS floating and VDD at node 0 (PD and ND
* modes) the isolation to substrate junction drops out.
* The isolbox is the PCell's own n-well ring (agave_guard/layout/esd_isolated.py),
* 1.32 to 1.35 um wide, so its inner p-well is given as aw and pw in place of
* the model's 1.05 um default.

.subckt idiodevss_4kv VDD PWELL PAD
.param DEV_A   = 70
.param DEV_P   = 116.2
.param iso_w   = 14.32u
.param iso_l   = 37.05u
.param well_w  = 11.65u
.param well_l  = 34.35u
.param m       = 1

Djunction PWELL PAD  diodevss_mod area=DEV_A pj=DEV_P m=m
Xisolbox  PWELL VDD 0 isolbox w=iso_w l=iso_l aw='well_w*well_l' pw='2*(well_w+well_l)' mf=m
.ends idiodevss_4kv
