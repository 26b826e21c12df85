# pad_guard datasheet

## 1. Design

`pad_guard` is the analog input protection cell in the resistor-diode arrangement of the thesis (ESD
Protection Design for High-Frequency Input/Output Terminal and Power Terminal Application, section 2.3).
A pad diode on each side (D_P1 to X, D_N2 from Y) faces the pad, and a backing diode (D_N1, D_P2) with a
1 kOhm resistor (R_P, R_N) holds each inner node at its rail. At DC X sits at VDD and Y at VSS, so both pad
diodes are reverse biased while the pad stays between the rails. A positive zap flows through D_P1 and D_N1
to VDD (PD) and on through the rail clamp to VSS (PS), and a negative zap through D_N2 and D_P2 (NS, and ND
through the clamp).

The devices were chosen at schematic level (doc/study_pad.md), and the backing rows were widened from
five to seven diodes a side on the extracted io_guard (doc/io_guard.md, section 7). Sections 4.3, 6 and 7
give figures of the cell with five a side, from the commits they name; sections 3, 4.1, 4.2, 4.4 and 5 give
the present cell. The layout is drawn by
`agave_guard/blocks/pad_guard.py` (`make gds`) from the sizes in `agave_guard/sizing/pad.py`, and its
straps are sized in `agave_guard/sizing/pad_floor.py`. The schematic is `cells/pad_guard_esd.spice`. The
cell stops at its PAD pin. The bond pad is not part of it, and its capacitance is not in the rows below.

## 2. Ports

The cell has the three ports below, each labelled on TopMetal2 in the top cell.

| port | function | pin |
|------|----------|-----|
| PAD | the protected pad, to the bond pad on the left | 11.25 x 3.0 um at the left edge, between the P-side and N-side fronts |
| VDD | 3.3 V rail, to the rail clamp | 4.0 x 15.0 um at the right edge, upper row |
| VSS | ground and substrate, to the rail clamp | 4.0 x 15.05 um at the right edge, lower row |

## 3. Devices

The devices keep the thesis's names. Every instance is repeated, and no subcircuit carries m=.

| name | device | anode | cathode | count |
|------|--------|-------|---------|-------|
| D_P1 | diodevdd_4kv and diodevdd_2kv | PAD | X | 1 + 1 |
| D_N1 | diodevdd_4kv | X | VDD | 7 |
| R_P | rppd, 1 x 3.6 um, 1000 Ohm | X | VDD | 1 |
| D_N2 | diodevss_4kv over nBuLay (idiodevss_4kv), isolation on VDD | Y | PAD | 1 |
| D_P2 | diodevss_4kv | VSS | Y | 7 |
| R_N | rppd, 1 x 3.6 um, 1000 Ohm | Y | VSS | 1 |

The kit's LVS deck extracts D_N2 as idiodevss_4kv, for which the kit has no model.
`benches/lib/idiodevss.lib` composes it from the kit's diodevss junction at the diodevss_4kv area and
perimeter and the kit's isolbox at the drawn 14.32 x 37.05 um (doc/study_pad.md, section 3). With this
model a powered DC operating point of the cell, with PAD held by a source, can settle in ngspice on a false
solution with Y below VSS and milliamperes flowing into VDD. A node-set of X to VDD and Y to VSS avoids it.

## 4. Layout

The cell is 171.0 x 120.4 um (20584 um2, signoff's area figure in the signoff run on the tree of commit
81f5b47). The picture below is `make figures`.

![pad_guard](pad_guard.png)

### 4.1 Floorplan

The front devices stand in a column on the left, each in its own p+ substrate ring. D_N2 is also inside
its PCell's n-well ring over nBuLay. The P-side fronts lie above the port line and the N-side front below
it, so that the PAD pin lies between them and each zap crosses only its own side of the PAD bus. The P-side
front with the larger current (the 4kv) is nearest the pin. D_N1 (a row of seven, X band on top) stands
beside the 4kv, and D_P2 (a row of seven, mirrored, Y band on top) beside D_N2. The diode groups' rings
abut, so their Metal1 joins every ring to D_P2's VSS straps. R_P and R_N stand at the right in their own
rings, bridged to the rows' rings on Metal1, each head on a via stack from Metal1 to TopMetal2. A Metal3 track joins the diodevss n-well rings (D_N2 and
D_P2) to the last VDD sheet of D_N1.

### 4.2 Straps

Each ESD group is an ESD array of the library (`agave_guard/layout/esd_diodes.py`) with its own sheets
from Metal3 to Metal5 and a TopMetal1 pin per terminal. The cell joins the pins on TopMetal2 through
TopVia2. The TopMetal2 straps over the backing rows run their whole length, so they stand 5 um apart, the
space that the kit's rule TM2.bR asks of lines wider than 5 um beside each other over more than 50 um.
Each strap is drawn 1.68 um inside its TopMetal1 band on the side of its row's other band, and 1 um inside
on the side of the other row. A front array's sheets are sized for its share of 1.333 A, found by equal forward voltage on the
kit's cards (0.889 A in the 4kv and 0.444 A in the 2kv), so its PAD sheet is 4.8 um and 4.1 um wide where
the gallery's single cells, sized for the whole current, are 9.3 um wide.

`make sizing` prints each strap's hand figure (`python -m agave_guard.analysis.pad_layout`). The table below
is its output in the run of `make sizing` on the tree of commit 81f5b47, with seven backing diodes a side. A
run carries its through current whole and the current its diodes draw along it at half, which is the
largest drop along a run fed evenly.

| strap | resistance | drop at its current |
|-------|------------|---------------------|
| PAD to the P-side fronts, TopMetal1 and TopMetal2 | 26.6 mOhm | 35.4 mV |
| PAD to D_N2 | 12.7 mOhm | 16.9 mV |
| X, fronts to the D_N1 band | 41.5 mOhm | 55.3 mV |
| Y, D_N2 to the D_P2 band | 39.4 mOhm | 52.6 mV |
| VDD, D_N1 band to the pin | 34.1 mOhm | 45.5 mV |
| VSS, D_P2 band to the pin | 34.8 mOhm | 46.4 mV |
| the arrays' own straps on the PS path (4kv front, D_N1) | 52.6, 52.3, 12.9, 12.3 mOhm | 46.8, 46.5, 17.2, 16.4 mV |
| the PS path in all | | 263.1 mV |
| the ND path in all | | 246.2 mV |

Each strap is held to 60 mV and each path to 300 mV, because the chosen clamp leaves PS 0.45 V under
10 V on the schematic and MESD's own straps take 0.09 V of it. The strap limit was 50 mV until the rows
grew to seven diodes. These hand figures stop at the PCells' Metal2 combs and leave out the TopVia2 bank
under each TopMetal1 pin. Counted with the banks, the X strap drops about 112 mV and the PS path about
355 mV, over both limits (doc/io_guard.md, section 6.2, a listed miss of
tests/test_pad_strap_banks.py). The PCells' own metal, from the contacts to the combs, is in the extraction (section 6.2).

### 4.3 PAD metal

PAD runs on TopMetal2 over the front pins and, 11.25 um wide, over the substrate on their left. No VDD or
VSS metal from Metal2 up lies under it (the report's `rail_metal_under_pad_bus_um2 = 0`). It crosses the
rings' Metal1 between the fronts. The bus covers 1296 um2, of which 668 um2 lie over the fronts' own PAD
pins, and its hand capacitance beyond them is 9.9 fF (area where no PAD metal lies beneath, and its whole
outline as edge). These figures are `make sizing`'s output on commit b3462be, and the same stand in the
CI log of commit 0627103.

The junctions take 180.2 fF of the 300 fF row at 1 MHz (ss_hot, pad 3.3 V), which leaves 119.8 fF for
PAD's metal. The schematic budget counted 118.4 fF (the gallery cells' PAD metal and a route estimate).
The own extraction of the layout reads 111.9 fF on PAD, 7.9 fF under the room left (the same run).

### 4.4 Rings

Every diode group sits inside a closed p+ substrate ring, and D_N2 also inside its PCell's n-well ring
over nBuLay. `make rings` runs the project's ring check (`python -m agave_guard.checks.rings`) on this
cell and on every gallery cell that holds a device. It finds each diode by its junction diffusion (the
emitter stripes of one ESD PCell taken together) and each MOS gate as Activ under GatPoly, and it passes a
device only if the device lies wholly inside the hole of a closed loop of tap diffusion that carries
contacts under Metal1 along its whole inner edge. An ESD PCell's own rings lie inside its recognition box
and are the device's own terminals, so they do not count as a guard. On the tree of commit 81f5b47 the check finds 17 diodes, the schematic's count, each inside a ring. The planted fault no_ring
(tests/cases/faults/no_ring.patch) deletes D_N1's ring in a copy, and the check then reports the five
D_N1 diodes outside a closed ring (with five a side). A MOS gate laid over a ring's inner edge is taken as inside, a listed
miss in tests/test_rings.py that no layout of the project draws.

## 5. Rows

`signoff run signoff/pad_guard.toml` ends in SIGNOFF PASS: DRC is clean in the kit's deck (density rules
aside, since the cell is no finished tile), LVS matches with D_N2 as idiodevss_4kv, pex takes the own
extracted netlist, the rows hold on it at the five locked corners, and the faults check catches no_ring. The
table gives each row's worst figure from the signoff run on the tree of commit 81f5b47.

| row | limit | worst | corner and bias |
|-----|-------|-------|-----------------|
| pad_leakage | 50 nA | 0.0114 nA | ss_hot, VDD 3.6 V |
| pad_capacitance (1 GHz) | 300 fF | 260.3 fF | ss_hot, pad 3.3 V |
| pad_capacitance_junction (1 MHz) | 300 fF | 292.0 fF | ss_hot, pad 3.3 V |
| loss_10ghz (stretch) | 1 dB | 0.52 dB | ss_hot, pad 0 V |

With five backing diodes a side the cell read 252.0 fF at 1 GHz and 0.50 dB (commit b3462be). The two more
backing diodes a side added 8.4 fF at 1 GHz (commit d2558fe), where X and Y sit nearer AC ground, and nothing at 1 MHz, where
R_P and R_N hold X and Y at their rails. The schematic with five a side read 180.2 fF at 1 MHz and 142.5 fF
at 1 GHz at the same point, so the layout's metal adds about 110 fF.

## 6. Extraction

### 6.1 Capacitance against Magic

Magic extracts no kit ESD diode, so the cell signs off on the project's own extraction
(`make extract`, `python -m agave_guard.extract pad_guard`). The same run compares it with Magic net by
net (`--compare --at-least PAD`). The table below is that comparison on commit b3462be. X and Y carry
the schematic's names, matched by the devices on each net.

| net | part | own | Magic | difference |
|-----|------|-----|-------|------------|
| PAD | total | 111.9 fF | 109.5 fF | +2.2 % |
| PAD | to the substrate | 47.7 fF | 44.2 fF | +7.9 % |
| PAD | to X | 39.5 fF | 40.2 fF | -1.7 % |
| PAD | to Y | 20.8 fF | 21.1 fF | -1.8 % |
| X | total | 359.3 fF | 344.3 fF | +4.4 % |
| X | to the substrate | 97.1 fF | 80.4 fF | +20.8 % |
| X | to VDD | 220.7 fF | 221.7 fF | -0.5 % |
| Y | total | 309.6 fF | 304.0 fF | +1.9 % |
| Y | to the substrate | 243.3 fF | 237.2 fF | +2.6 % |
| Y | to VDD | 43.6 fF | 43.6 fF | -0.1 % |
| VDD | to the substrate | 185.2 fF | 164.3 fF | +12.7 % |

PAD is held one-sided: the own figure must be at least Magic's, and at most 10 % over it
(tests/test_pad_extract.py, where a copy with PAD 5 % low fails). X and VDD to the substrate miss the
10 % bar. Both are the n-well nets of the diodevdd devices, the case listed for the gallery's diodevdd
cells (doc/primitives.md, section 11.2), and both stay listed strict xfails with these figures. Neither
reaches PAD.

### 6.2 Resistance

The extraction writes the resistance of PAD, X, Y, VDD and VSS from every device's contacts to the
port, or for X and Y between the devices' contacts, as a reduced mesh of the layout at the ITF's typical
values. With each side's contacts taken together, the paths read as follows (make study, commit b3462be,
and the same in the CI log of commit 19ffa19).

| path | PAD | X or Y | rail | in all |
|------|-----|--------|------|--------|
| PS: PAD, X, VDD | 0.131 Ohm | 0.161 Ohm | 0.050 Ohm | 0.342 Ohm |
| ND: VSS, Y, PAD | 0.173 Ohm | 0.189 Ohm | 0.051 Ohm | 0.414 Ohm |

The hand straps of section 4.2 come to 0.187 Ohm on PS and 0.173 Ohm on ND, so about 0.16 Ohm and
0.24 Ohm lie in the PCells' own contacts, Metal1 and Metal2 combs, which the hand figures leave out. The
gallery's single cells read 0.11 to 0.20 Ohm a terminal from their contacts to their pins.

The extraction of this cell takes about 34 s on one core (the kit's LVS deck, the nets, the capacitance
and the resistance meshes), and Magic's capacitance run about 3 s.

## 7. Pad peak with the extracted cell

The pad-peak rows belong to io_guard, which is now laid out and signed off (doc/io_guard.md). This section
is the study that preceded it, with five backing diodes a side and MESD's straps by hand. `make study` runs
`python -m agave_guard.analysis.pad_wiring`, and the figures below are its output in the CI log of
commit 0627103: io_guard's four pad modes at the five corners with this
cell's extracted netlist in place of its schematic, and MESD of 4450 um with its gate at its drain and its
hand strap resistance (0.066 Ohm, half in the drain and half in the source). Every run of both copies
holds 10 pF between VDD and VSS, which stands for a real rail's decoupling. Without it the floating VDD of
NS at tt stops ngspice at 2.33 ns with the extracted cell. The runs stop at 20 ns, after every peak.

| mode | worst | corner |
|------|-------|--------|
| PS | 9.965 V | ss_hot |
| PD | 7.309 V | ss_cold |
| NS | 7.298 V | ss_cold |
| ND | 9.986 V | ss_hot |

At ss_hot the schematic copy reads PS 9.506 V and ND 9.444 V. The rise of PS, 0.459 V, is 1.02 times the
wiring resistance of 0.342 Ohm times the peak current of 1.316 A, and ND's 0.542 V is 1.00 times
0.414 Ohm times 1.316 A. The study fails when PS is more than 15 % off, and tests/test_pad_wiring.py holds
a copy with every wiring resistor halved to a failing ratio (0.54 on its stand-in).

PS and ND keep 35 mV and 14 mV under 10 V with the gate at the drain. The same study runs PS and ND at
ss_hot once more with the chosen trigger (rc_hold) in place of the gate at the drain, for the record. The
schematic copy reads PS 9.600 V and ND 9.538 V, and the copy with this cell extracted PS 10.060 V and ND
10.081 V, over the 10 V row. At the time of this study the io_guard routes between this cell and the
clamp were not drawn either, so io_guard then missed PS and ND. The next step was a wider MESD inside the
clamp leakage row. A schematic probe with the gate at the drain read PS 9.09 V with 6000 um against 9.45 V
with 4450 um at ss_hot, and 6000 um would leak about 0.63 uA at ff_hot and 3.6 V by the width ratio,
against the 1 uA row with the trigger's share. io_guard now meets PS and ND on its layout, with seven
backing diodes a side and MESD at 7500 um (doc/io_guard.md, sections 5 and 7).

## 8. Not built

- The corner sweep outside CI (brief:corner_sweep) has not run on this cell.
- The symbol, LEF abstract and Hdl21 generator of the block (brief:view_symbols, brief:view_lef,
  brief:hdl21_generators) are not built.
