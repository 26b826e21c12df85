# io_guard datasheet

## 1. Design

`io_guard` is the analog input protection of one 3.3 V pad: the input cell `pad_guard` (doc/pad_guard.md)
and the rail clamp `rail_clamp` (doc/rail_clamp.md) placed together and joined on their VDD and VSS buses.
In PS mode the HBM current runs from PAD through the P-side pad diodes D_P1 to X, through the backing diodes
D_N1 to VDD, and through MESD to VSS. In ND mode it runs from VDD through MESD to VSS, through the backing
diodes D_P2 to Y and through the N-side pad diode D_N2 to PAD. PD and NS take one diode group each to the
grounded rail.

The layout is drawn by `agave_guard/blocks/io_guard.py` (`make gds`), which places both blocks as their own
generators draw them, without their port labels, and draws the joins and the ports. The schematic is
`cells/io_guard_esd_rc_hold.spice`, written by `agave_guard/circuits/rail_clamp.py`. Both read their sizes
from `agave_guard/sizing/`. The number of backing diodes (seven a side) and MESD's width (150 fingers of
50 um, 7500 um) were chosen from recorded attempts on the extracted io_guard (section 7).

## 2. Ports

The cell has the three ports below, each labelled on TopMetal2 in the top cell.

| port | function | pin |
|------|----------|-----|
| PAD | the protected pad | 11.25 x 3.0 um on the input cell's PAD bus, left edge |
| VDD | 3.3 V rail | 65.0 x 4.0 um at the foot of MESD's VDD tower |
| VSS | ground and substrate | 65.0 x 4.0 um at the foot of MESD's VSS tower |

The rail pins are the clamp's own pins. A pad ring's supply rails join the cell there or anywhere along the
clamp's TopMetal2 buses.

## 3. Devices

The devices are those of the two blocks, listed in their datasheets, with the sizes below. Every instance
is repeated, and no subcircuit carries m=.

| group | device | count |
|-------|--------|-------|
| D_P1 | diodevdd_4kv and diodevdd_2kv | 1 each |
| D_N1 | diodevdd_4kv | 7 |
| D_N2 | idiodevss_4kv (diodevss_4kv in an isolbox ring) | 1 |
| D_P2 | diodevss_4kv | 7 |
| R_P, R_N | rppd 1 x 3.6 um (1 kOhm) | 1 each |
| MESD | sg13_hv_nmos 50 / 0.45 um | 150 fingers, in four PCells |
| trigger and D_REV | rail_clamp's rc_hold trigger and its diodevss_4kv | as in doc/rail_clamp.md |

## 4. Layout

The cell is 242.7 x 267.6 um (64938 um2, signoff's area figure in the signoff run on the tree of commit
81f5b47). The input cell takes 20584 um2 and the clamp 34683 um2 of it. The picture below is `make figures`.

![io_guard](io_guard.png)

### 4.1 Floorplan

The clamp stands on top, as drawn, with MESD at its lower right. The input cell stands 3 um under the
clamp's outline, mirrored about its port line so that its VSS bus is the TopMetal2 band nearest MESD. Its
right edge is set so that the end of that bus lies under the right edge of MESD's VSS tower. PAD runs on
the input cell's left edge.

### 4.2 Joins

VSS rises straight from the input cell's VSS bus into the foot of MESD's VSS tower, one TopMetal2 riser over
each of the tower's pieces, clipped to the bus. VDD leaves the input cell past the end of its VDD bus,
carried on TopMetal2 beyond the input cell's edge, and rises into the foot of MESD's VDD tower, one riser
over each of the tower's pieces. Every riser is no wider than 29 um, under the kit's 30 um slit rule. The
VDD risers run about 50 um from the VDD bus to the tower, so the risers stand 5 um apart, from each other
and the VDD risers from the VSS risers, the space that the kit's rule TM2.bR asks of TopMetal2 lines wider
than 5 um beside each other over more than 50 um. Each riser has TopMetal1 under it where it is clear of the
input cell and of the towers' own vias, joined by a TopVia2 lattice (78 vias on VSS, 858 on VDD).

The joins are sized in `agave_guard/sizing/io_floor.py` with hand drops at the full HBM current of
1.333 A, each held to 60 mV like the input cell's straps. The VDD join lies on the PS path and the VSS join
on the ND path.

| join | hand resistance | drop at 1.333 A |
|------|-----------------|-----------------|
| VSS | 3.4 mOhm | 4.6 mV |
| VDD | 36.2 mOhm | 48.3 mV |

### 4.3 Rings

`make rings` runs the project's ring check on io_guard. Every diode and every MOS gate of both blocks lies
inside a closed, contacted tap ring. tests/test_io_guard_layout.py holds a copy with one ring removed,
which the check refuses.

## 5. Rows

`signoff run signoff/io_guard.toml` signs the cell off on its own extraction at the five locked corners.
DRC is clean in the kit's deck (density rules aside), LVS matches with the kit's KLayout deck, and pex takes
the own extracted netlist. The table gives every row at each corner, from the signoff run on the tree of
commit 81f5b47.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|-----|-------|----|--------|---------|--------|---------|
| pad_peak_ps | 10 V | 8.986 V | 9.391 V | 8.973 V | 9.103 V | 8.692 V |
| pad_peak_pd | 10 V | 6.928 V | 6.955 V | 6.896 V | 6.956 V | 6.895 V |
| pad_peak_ns | 10 V | 6.967 V | 7.024 V | 6.919 V | 7.025 V | 6.919 V |
| pad_peak_nd | 10 V | 9.026 V | 9.463 V | 8.995 V | 9.175 V | 8.717 V |
| hbm_source_short | 1.3067 to 1.36 A | 1.3223 A | | | | |
| hbm_source_rise | 1.8 to 2.2 ns | 1.999 ns | | | | |
| area_both_blocks (stretch) | 30000 um2 | 64938 um2 | | | | |

The pad benches (benches/hbm_ps.sp and the three others) run a 3 us window from 0 V, so the one-shot's hold
covers the whole discharge, with the step limited to 2 ns. The pad and rail rows hold with no capacitance
on VDD beyond the cells' own. Decoupling on VDD slows the zap's edge under the clamp's 1.1 ns detector, and
with a few nanofarads on VDD the clamp does not fire and the rail rises past the 6.5 V row
(doc/rail_clamp.md, section 1). The pad rows of the input cell and the clamp rows of the rail clamp hold on
their own cells: pad capacitance 260.3 fF at 1 GHz and 292.0 fF at 1 MHz (ss_hot), pad leakage 0.011 nA
(ss_hot), and clamp leakage 0.853 uA at ff_hot and 3.6 V (the signoff runs of signoff/pad_guard.toml and
signoff/rail_clamp.toml on the same tree).

The area row is a stretch row and is missed. The two blocks alone take 55267 um2 of rectangles, and MESD
at 7500 um takes most of the clamp.

## 6. Extraction

### 6.1 Capacitance against Magic

Magic extracts no kit ESD diode, so the cell signs off on the project's own extraction
(`python -m agave_guard.extract io_guard --grid 0.5`, in `make extract`), held against Magic's capacitance
net by net in tests/test_io_guard_extract.py. PAD is held one-sided, its own figure at least Magic's, and a
copy with PAD's capacitors 5 % low fails. Every other judged net lies within 10 % but X to the substrate,
which reads 20.8 % over Magic as in pad_guard and is a listed miss of that test.

### 6.2 Resistance against the hand figures

The extraction writes the resistance of every net from each device's contacts to the port as a reduced
mesh at the ITF's values, each resistor carrying the kit's aluminium coefficient (TC1 0.00353 per K of the
kit's Rparasitic), so the hot corners see hot wiring. A link under 1e-4 of the smaller of its two ends' total
conductance is left out of the reduced network, which raises the straps by about 0.1 % and halves a PS
run's time (on the 150-finger attempt, PS moved by 1.5 mV).

`python -m agave_guard.analysis.io_wiring` (in `make study`) holds each HBM leg against a hand figure from
the route geometry and the kit's sheet and via values, within 20 %. The hand figure counts the input
cell's straps, the joins, the TopVia2 bank under each TopMetal1 pin, the Metal3 to Metal5 sheets of each
array, the ESD PCells' own Metal2 combs and Via1 (`agave_guard/sizing/esd_comb.py`) and MESD's straps. The
legs below are power-equivalent at each device's share of the current, at 27 C.

| path | leg | extracted | hand | difference |
|------|-----|-----------|------|------------|
| PS | PAD, pin to the P-side fronts | 132.5 mOhm | 129.8 mOhm | +2.1 % |
| PS | X, fronts to D_N1 | 161.6 mOhm | 165.1 mOhm | -2.1 % |
| PS | VDD, D_N1 to MESD's drains, the VDD join included | 111.1 mOhm | 133.3 mOhm | -16.7 % |
| PS | VSS, MESD's sources to the VSS pin | 39.5 mOhm | 46.1 mOhm | -14.2 % |
| ND | VDD, the VDD pin to MESD's drains | 39.8 mOhm | 46.1 mOhm | -13.6 % |
| ND | VSS, MESD's sources to D_P2, the VSS join included | 71.7 mOhm | 81.0 mOhm | -11.5 % |
| ND | Y, D_P2 to D_N2 | 185.3 mOhm | 190.1 mOhm | -2.5 % |
| ND | PAD, D_N2 to the pin | 173.0 mOhm | 165.6 mOhm | +4.5 % |

The legs that hold MESD's straps lie furthest from their hand figures, 11 to 17 % under them. Their hand
figure, `hand.strap_resistance`, carries the Metal3 bands along the whole array to the Metal4 halves, and
at 150 fingers it reads 92.2 mOhm where the extraction reads 80.5 mOhm (doc/rail_clamp.md, section 4.2).
The figures are the run of `python -m agave_guard.analysis.io_wiring` in `make study` on the tree of commit
81f5b47.

The same run holds the rise of PS and ND from the schematic to the extracted netlist against the path
resistance at 125 C times the peak pad current, within 15 %.

| path | path resistance at 125 C | peak current | R times I | schematic | extracted | rise | ratio |
|------|--------------------------|--------------|-----------|-----------|-----------|------|-------|
| PS | 0.598 Ohm | 1.316 A | 0.788 V | 8.666 V | 9.391 V | 0.725 V | 0.92 |
| ND | 0.632 Ohm | 1.316 A | 0.832 V | 8.692 V | 9.463 V | 0.772 V | 0.93 |

tests/test_io_wiring.py fails a copy with every wiring resistor halved, on every leg and on the rise, and
fails a hand figure without the pin banks.

The hand figures with the pin banks show that the input cell's straps are weaker than its plan counted.
The TopVia2 bank under D_P1_0's X pin holds 18 vias (61 mOhm), and with the banks counted the X strap drops
about 112 mV at its share of the current, against the 60 mV the plan allows each strap, and the PS path's
straps about 355 mV against 300 mV. tests/test_pad_strap_banks.py holds this as a listed miss. The extracted
netlist holds these resistors, so the pad rows above include them.

## 7. The PS and ND levers

Before the levers, the extracted io_guard read PS 10.27 V and ND 10.27 V at ss_hot, with five backing
diodes a side and MESD at 89 fingers. Two levers lower both without touching the pad capacitance at 1 MHz:
more backing diodes (D_N1 and D_P2), and a wider MESD inside the clamp leakage row.
`python -m agave_guard.analysis.io_levers` builds each attempt in a copy of the tree with the two sizes
patched, extracts it, and reads every row at its worst corner and the PS and ND of its half-width MESD copy
at ss_hot. It also runs the PS deck again by ngspice alone to time it, which prices the width in CI time.
Its output is `agave_guard/sizing/io_attempts.csv`, and `python -m agave_guard.sizing.io_levers` chooses
from the rows alone: the attempts that keep every binding row inside CI's time, then the least area among
those whose PS and ND reach 9.5 V at ss_hot, else the lowest peak.

The table gives every attempt, from the run of `python -m agave_guard.analysis.io_levers` made during the
change that became commit d2558fe, whose later edits touch nothing the runs read. PS, ND and the half-width figures are
at ss_hot, PD and NS at ss_hot, the pad capacitance at ss_hot and 3.3 V, the leakages at ff_hot and 3.6 V.
The attempts were drawn before MESD's tie columns and the 5 um TopMetal2 spaces (section 4.2), and the
chosen attempt's figures on the present layout are those of sections 5 and 8.

| attempt | backing | fingers | PS | ND | PD | NS | C 1 GHz | C 1 MHz | pad leak | clamp leak | area | half PS | half ND | PS run |
|---------|---------|---------|----|----|----|----|---------|---------|----------|------------|------|---------|---------|--------|
| today | 5 | 89 | 10.267 V | 10.269 V | 7.291 V | 7.290 V | 252.0 fF | 292.0 fF | 0.011 nA | 0.535 uA | 50417 um2 | 11.70 V | 11.71 V | 11.4 s |
| back6 | 6 | 89 | 10.064 V | 10.120 V | 7.087 V | 7.139 V | 256.7 fF | 292.0 fF | 0.011 nA | 0.535 uA | 53818 um2 | 11.49 V | 11.56 V | 12.3 s |
| back7 | 7 | 89 | 9.923 V | 10.017 V | 6.945 V | 7.036 V | 260.4 fF | 292.0 fF | 0.011 nA | 0.535 uA | 58743 um2 | 11.35 V | 11.45 V | 13.6 s |
| mesd120 | 5 | 120 | 9.913 V | 9.912 V | 7.288 V | 7.285 V | 252.0 fF | 292.0 fF | 0.011 nA | 0.697 uA | 55008 um2 | 10.94 V | 10.94 V | 21.6 s |
| mesd150 | 5 | 150 | 9.717 V | 9.711 V | 7.288 V | 7.282 V | 252.0 fF | 292.0 fF | 0.011 nA | 0.853 uA | 61670 um2 | 10.53 V | 10.54 V | 32.1 s |
| back7_mesd120 | 7 | 120 | 9.563 V | 9.649 V | 6.938 V | 7.021 V | 260.4 fF | 292.0 fF | 0.011 nA | 0.697 uA | 59892 um2 | 10.59 V | 10.69 V | 24.8 s |
| back7_mesd150 | 7 | 150 | 9.366 V | 9.446 V | 6.937 V | 7.015 V | 260.4 fF | 292.0 fF | 0.011 nA | 0.853 uA | 63223 um2 | 10.18 V | 10.28 V | 32.7 s |

Six and seven backing diodes lower PS by 0.20 and 0.34 V and ND by 0.15 and 0.25 V, and raise the pad
capacitance at 1 GHz by 4.7 and 8.5 fF, since X and Y sit nearer AC ground at 1 GHz. The 1 MHz figure does
not move, because R_P and R_N hold X and Y at their rails there. Seven alone leaves ND at 10.02 V. MESD at
120 and 150 fingers lowers both by 0.35 and 0.55 V, and its leakage rises by 0.052 uA for each ten fingers.
Both together reach the aim: seven backing diodes with 150 fingers read PS 9.37 V and ND 9.45 V with the
clamp at 0.853 uA, and this attempt is chosen. Its half-width copy reads PS 10.18 V and ND 10.28 V, so the
half-width fault is caught on this design (section 8).

The price of a width is the PS run's time by ngspice alone: 11.4 s at 89 fingers, 21.6 s at 120 and 32.7 s
at 150 (0.22 s a finger at 150), with seven backing diodes adding little. CI runs io_guard's four modes at
five corners and its two faults' PS rows at five corners, and rail_clamp's zaps grow with MESD as the PS run
does, so the chosen width is priced at 43 minutes of CI on two cores against the 60 minute limit (the
formula is in io_levers.py).

## 8. Planted faults

Both faults patch `agave_guard/sizing/pad.py` in a copy of the tree, and their build (`make io`) remakes the
layout, the schematics and the own extraction, on which PS is simulated at the five corners.

The table gives PS on each patched copy at every corner, from the signoff run on the tree of commit
81f5b47. A fault is caught when a row that passes on the design fails on the copy.

| fault | patch | tt | ss_hot | ss_cold | ff_hot | ff_cold | result |
|-------|-------|----|--------|---------|--------|---------|--------|
| pad diodes at a quarter width | pad_quarter_sizes (6 of 17 diodes) | 16.69 V | 17.52 V | 16.45 V | 17.24 V | 16.17 V | caught |
| clamp nMOS at half width | mesd_half_sizes (75 of 150 fingers) | 9.65 V | 10.20 V | 9.69 V | 9.78 V | 9.27 V | caught at ss_hot |

The half-width catch rests on ss_hot alone, 0.20 V over the row, as the attempt's half-width figure said.
The same patch on rail_clamp does not flip its rail row (doc/rail_clamp.md, section 7).

## 9. PS waveform

The figure shows PS at ss_hot on the extracted netlist (`python -m agave_guard.analysis.rail_waves hbm_ps
build/extract/io_guard.spice`, in `make figures`). The pad peaks at 2.5 ns, at the end of the source's
rise, and MESD's gate stays at the rail through the whole 3 us window, so the pad follows the source down
with no second rise.

![PS at ss_hot](io_guard_ps.png)

## 10. Not built

The LEF abstract and the xschem symbol of io_guard are not built yet (signoff/pending, brief:view_symbols
and brief:view_lef). The kit's sg13g2_io cells have not been benched beside io_guard yet
(brief:peers_sg13g2_io).
