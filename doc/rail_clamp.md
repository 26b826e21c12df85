# rail_clamp datasheet

## 1. Design

`rail_clamp` is the 3.3 V power-rail clamp. MESD, an sg13_hv_nmos of 150 fingers of 50 um (7500 um,
L = 0.45 um), carries the HBM current from VDD to VSS in channel conduction, because the kit's PSP models
have no snapback. Its gate is driven by rc_hold, the trigger chosen in the trigger study
(doc/study_triggers.md, section 1.1): a 1.1 ns RC detector fires a one-shot of about 1.8 us that holds
MESD's gate at the rail through three inverters, so the clamp stays on until the HBM source's charge is
spent. A 100 kOhm rppd holds the gate low at rest. A kit diodevss_4kv (D_REV) conducts from VSS to VDD on
the reverse zap.

The detector tells a zap from a power-on by the rail's edge alone. Decoupling on VDD slows the zap's edge
under the detector, and with a few nanofarads on VDD the clamp does not fire and the rail rises past the
6.5 V row. The rows of section 5 hold with no capacitance on VDD beyond the cell's own.

The width of MESD is set by the pad peaks of the extracted io_guard (doc/io_guard.md, section 7), not by
the rail row. The layout is drawn by `agave_guard/blocks/rail_clamp.py` (`make gds`) from the sizes in
`agave_guard/sizing/rc_triggers.py` and `agave_guard/sizing/pad.py`. The schematic is
`cells/rail_clamp_rc_hold.spice`, written by `agave_guard/circuits/rail_clamp.py` from the same sizes.

## 2. Ports

The cell has the two ports below, each labelled on TopMetal2 in the top cell.

| port | function | pin |
|------|----------|-----|
| VDD | 3.3 V rail | 65.0 x 4.0 um at the foot of the VDD bus, bottom right |
| VSS | ground and substrate | 65.0 x 4.0 um at the foot of the VSS bus, bottom centre |

Each pin is the foot of a bus that runs on TopMetal2 over its half of MESD and up to D_REV. The level above
joins the two buses anywhere along them.

## 3. Devices

The table lists every device with its size. Every instance is repeated, and no subcircuit carries m=.

| name | device | size | terminals |
|------|--------|------|-----------|
| MESD | sg13_hv_nmos | 150 x 50 / 0.45 um | VDD, gate, VSS |
| D_REV | diodevss_4kv | the kit's cell | cathode and n-well ring on VDD, anode on VSS |
| RD, CD | rppd, cap_cmim | 1 x 20 um (5.2 kOhm), 12 x 12 um (0.22 pF) | detector, VDD to detect to VSS |
| MPS, MNS | sg13_hv_pmos, sg13_hv_nmos | 2 x 16 / 0.45 um, 0.5 / 4 um | set inverter, detect to fire |
| RS | rppd | 2 x 0.5 x 96 um | fire to VSS |
| MNF | sg13_hv_nmos | 4 x 25 / 0.45 um | discharges hold |
| CH, RH | cap_cmim, rppd | 36.5 x 36.5 um (2.0 pF), 10 x 0.5 x 173 um (890 kOhm) | one-shot, VDD to hold |
| MPH | sg13_hv_pmos | 16 / 0.45 um | holds n1 high |
| MP1, MN1, MN1H | hv pMOS and nMOS | 4, 2, 2 / 0.45 um | first inverter, its foot gated by hold |
| MP2, MN2 | hv pMOS and nMOS | 2 x 10, 10 / 0.45 um | second inverter |
| MP3, MN3 | hv pMOS and nMOS | 8 x 50, 6 / 0.45 um | gate driver |
| RG, CC | rppd, cap_cmim | 2 x 0.5 x 96 um (100 kOhm), 36 x 36 um (1.9 pF) | gate to VSS, VDD to gate |

The values in brackets are the hand figures of `make sizing` at typ.

## 4. Layout

The cell is 240.5 x 144.2 um (34683 um2, signoff's area figure in the signoff run on the tree of commit
81f5b47). The picture below is `make figures`.

![rail_clamp](rail_clamp.png)

### 4.1 Floorplan

A routing channel of nine Metal3 tracks, one for each net that joins two parts, runs across the cell 0.6 um
above y = 0. The trigger's MOS devices and MESD stand in a row below it with their top edges level. Each MOS
is a kit PCell with a Metal2 stub on every contact column and on its gate, inside a p+ substrate ring (nMOS)
or an n+ well ring and a p+ substrate ring (pMOS), and each ring has a stub of its own. Each stub rises to
its own net's track and drops its vias there only. The caps and D_REV stand in a line above the channel, and
the bank of rppd strings above them. Their stubs come down on Metal4 and drop Via3 onto their tracks, so
they cross the Metal2 stubs from below without touching them. The strings lie along x in rows inside one
substrate ring (RS, RG, RD and RH from the bottom), and their terminals leave by via stacks at the left end,
where the cap line leaves them room. `agave_guard/layout/channel.py` refuses stubs of two nets that meet,
and `agave_guard/layout/clamp_parts.py` refuses terminal stacks of two nets in one column.

MESD stands at the right end of the row in its own substrate ring. Its 150 fingers are drawn as four kit
PCells of 38, 38, 38 and 36 fingers, with a p+ substrate tie column between each two, joined to the ring's
bottom side. No part of its N+ Activ then lies 18 um or more from a tie, under the 20 um of the kit's
latch-up rule LU.b, where the middle of one PCell of 50 um fingers lay about 27 um from its ring. Each PCell
has its own gate poly and thick oxide, and one Metal1 gate bar joins them over the tie columns' top ends
and carries 16 stubs to the gate track. The drain and source stripes are joined by Metal3 bands into two
Metal4 halves, source on the left and drain on the right, as in the gallery's hv MOS. Each half is 67.0 um
wide, over the 30 um that the kit allows without a slot, so it is cut into three pieces 2 um apart, and a
tower of vias climbs from each piece to TopMetal2. The two halves' towers stand 5 um apart, the space that
the kit's rule TM2.bR asks of TopMetal2 lines wider than 5 um beside each other over more than 50 um. The
VSS and VDD buses run up from the towers over the channel to D_REV, which is mirrored so that its anode lies
over the source half and its cathode over the drain half. A Metal3 jumper
joins D_REV's n-well ring to its cathode sheet. The VSS and VDD tracks of the channel reach their buses
through towers from Metal3 to TopMetal2.

### 4.2 MESD straps

`make sizing` prints the resistance of MESD's straps from the cell's own extracted netlist
(`python -m agave_guard.analysis.clamp_layout`), and the table is its output in the run of `make sizing`
on the tree of commit 81f5b47. It injects an equal current into every finger's drain (or source) node and takes the
power-equivalent resistance to the port, so it holds the Metal1 and Metal2 stripes, the bands, the
halves, the towers and the bus feet. The hand figure (`hand.strap_resistance`) stops at the Metal4
halves.

| figure | value |
|--------|-------|
| drain straps, finger nodes to the VDD pin | 40.5 mOhm |
| source straps, finger nodes to the VSS pin | 40.0 mOhm |
| both, own extraction | 80.5 mOhm |
| both, hand figure to the Metal4 halves | 92.2 mOhm |
| difference | -12.7 %, held within 20 % |
| drop at 1.333 A | 107 mV |

At 89 fingers the extraction read 70.7 mOhm against 65.7 mOhm by hand (+7.5 %). The hand figure's Metal3
band term grows with the array's length, while the extraction grows much less, since each of the three
pieces of a half has its own tower. At 150 fingers in one PCell, with the towers 2.2 um apart, the
extraction read 76.2 mOhm, 17.4 % under the hand figure (commit d2558fe). The hand figure leaves out the
tie columns and the towers' wider gap.

The check fails on a copy of the netlist with every wiring resistor halved
(tests/test_rail_clamp_extract.py).

### 4.3 Rings

Every MOS gate and D_REV sit inside a closed, contacted tap ring. `make rings` runs the project's ring check
on this cell. It finds 174 devices (173 MOS gates, 150 of them MESD's, and one diodevss), each inside a ring.
tests/test_rail_clamp_layout.py holds a copy with MNF's ring cleared, which the check refuses.

## 5. Rows

`signoff run signoff/rail_clamp.toml` ends in SIGNOFF OPEN, with the half-width fault as its one open item
(section 7). DRC is clean in the kit's deck (density rules aside, since the cell is no finished tile), LVS
matches with the kit's KLayout deck, which merges MESD's four PCells into the schematic's one device, pex
takes the own extracted netlist, and every row holds on it at the five locked corners and the 20 mismatch
samples. The table gives each row's worst figure from the signoff run on the tree of commit 81f5b47. The
benches hold no capacitance on VDD beyond the cell's own, and with a
few nanofarads of decoupling on VDD the clamp does not fire and the rail rises past 6.5 V (section 1).

| row | limit | worst | corner |
|-----|-------|-------|--------|
| clamp_leakage | 1 uA | 0.853 uA | ff_hot, 3.6 V |
| rail_peak_hbm | 6.5 V | 3.72 V | ss_hot |
| rail_peak_hbm_reverse | 6.5 V | 1.32 V | ss_cold |
| hbm_source_short | 1.3067 to 1.36 A | 1.3223 A | tt |
| hbm_source_rise | 1.8 to 2.2 ns | 1.999 ns | tt |
| droop_fast_power_on | 10 % | 5.55 % | ff_hot |
| droop_fast_power_on_mismatch | 10 % | 2.00 % | tt, sample 20 of 20 |
| slow_power_on_current | 1 uA | 0.886 uA | ff_hot |
| release_after_zap | 1 uA | 0.857 uA | ff_hot |
| rail_peak_200ps (stretch) | 6.5 V | 5.82 V | ss_hot |
| hbm_source_rise_200ps | 0.18 to 0.22 ns | 0.200 ns | tt |

With 89 fingers the same rows read 0.535 uA of leakage, a 3.64 V rail peak and a 1.67 % droop (CI run of
commit 368d4b8). The wider MESD leaks about 0.052 uA more for each ten fingers at 125 C and 3.6 V, which
moves the leakage, slow power-on and release rows toward 1 uA, and its larger gate-drain capacitance lifts
the gate more on the fast power-on. The leakage and the currents after the power-on and the zap are mostly
MESD's own subthreshold current.

## 6. Extraction

### 6.1 Capacitance against Magic

Magic extracts no kit ESD diode, so the cell signs off on the project's own extraction (`make extract`,
`python -m agave_guard.extract rail_clamp --grid 0.5`). The inner nets carry the schematic's names, matched
by the devices on each net, a pass at a time from the labelled ports inwards, so the inner nodes of RH are
named from its ends. The table gives the main rows of the comparison with Magic (`--compare`, run on the
tree committed as 4a5b8fd, with MESD at 89 fingers). Every judged row agreed within 4.5 %, and
tests/test_rail_clamp_extract.py holds the present cell's rows within 10 %.

| net | part | own | Magic | difference |
|-----|------|-----|-------|------------|
| VDD | total | 1562.7 fF | 1543.7 fF | +1.2 % |
| VDD | to the substrate | 1254.1 fF | 1236.0 fF | +1.5 % |
| gate | total | 603.5 fF | 602.8 fF | +0.1 % |
| gate | to VDD | 232.2 fF | 231.5 fF | +0.3 % |
| hold | total | 69.2 fF | 69.0 fF | +0.3 % |
| n2 | total | 58.3 fF | 58.1 fF | +0.3 % |
| fire | total | 35.6 fF | 35.5 fF | +0.3 % |
| detect | total | 31.5 fF | 31.4 fF | +0.1 % |

Like Magic, the extraction counts a gate's area over its channel as capacitance of the gate net, which the
transistor model holds too. On the gate net that is about 175 fF of MESD's, about 4 % of its gate
capacitance, and it slows the trigger slightly.

### 6.2 Resistance

The extraction writes the resistance of every net that joins two devices, from each device's contacts to the
port, as a reduced mesh of the layout at the ITF's typical values. MESD's fingers are written one by one, so
that each finger sees its own path. An inner net keeps a node of its own name at its most central device
node, which holds its capacitance, so that a deck reaches it by name (leak_clamp.sp sets v(xlow.gate)). The
mesh pitch is 0.5 um here, where the other cells use 0.25 um. In a run of the extraction at both pitches
during the change that became commit 4a5b8fd (MESD at 89 fingers), the drain and source straps read 35.52 and 35.28 mOhm at 0.25
um against 35.49 and 35.16 mOhm at 0.5 um, and the extraction took 147 s against 55 s on one core.

## 7. Planted faults

The two faults of the specification are [[fault]] entries of `signoff/rail_clamp.toml`. Each patch changes
the sizes that the schematic, the layout and the extraction all read, and its build (`make clamp`) remakes
the three.

The figures are from the signoff run on the tree of commit 81f5b47.

| fault | patch | row | figure on the patched copy | result |
|-------|-------|-----|----------------------------|--------|
| trigger capacitor ten times larger | trigger_cap_x10_sizes (CD 12 x 12 um to 37.95 x 37.95 um) | droop_fast_power_on | 78.7 % at ff_hot | caught |
| clamp nMOS at half width | mesd_half_sizes (75 of 150 fingers) | rail_peak_hbm | 3.70 V at ss_hot | not caught, listed |

MESD is sized for the pad peaks, several times the width the rail row needs, so its half width still holds
the rail under 6.5 V. The half-width copy even reads 20 mV lower than the whole clamp, because its smaller
gate rises sooner. The entry stays in and is listed in signoff/pending (rail_clamp:faults:mesd_half). The
clamp is never narrowed for the fault. The same patch is a second [[fault]] on io_guard, whose PS row it
flips on the extracted layout (10.20 V at ss_hot, doc/io_guard.md, section 8).

## 8. Waveforms

The pictures below are `make figures` (`python -m agave_guard.analysis.rail_waves`), on the extracted
netlist of the tree of commit 81f5b47. The fast power-on at tt reads a droop of 1.99 % both from the bench
and from the waveform read in Python. The gate couples up to about 0.6 V during the 25
ns ramp and falls back as the driver settles.

![fast power-on at tt](rail_clamp_power_on.png)

On the 2 kV zap at ss_hot the rail peaks at 3.72 V near 0.7 ns, while the gate is still rising. From about 3
ns the gate follows the rail, and both decay with the source's charge.

![2 kV HBM at ss_hot](rail_clamp_hbm.png)

## 9. Not built

- The corner sweep outside CI (brief:corner_sweep) has not run on this cell.
- The symbol, LEF abstract, Verilog-A model and Hdl21 block generator (brief:view_symbols, brief:view_lef,
  brief:view_veriloga, brief:hdl21_generators) are not built.
- io_guard places this cell beside pad_guard (doc/io_guard.md).
