# Pad cell devices and the clamp bound

## 1. Design

`pad_guard` is the resistor-diode input cell of the thesis (ESD Protection Design for High-Frequency
Input/Output Terminal and Power Terminal Application, section 2.3), with the ports PAD, VDD and VSS. Its
devices are chosen here at schematic level, before any layout, on every pad row of the locked
`signoff/pad_guard.limits.toml` and `signoff/io_guard.limits.toml`. `io_guard` places the cell beside
MESD, the rail clamp's hv nMOS, whose gate is tied to its drain until a trigger is chosen.

The sizes come from `agave_guard/sizing/pad.py`, the schematics from the Hdl21 generator
`agave_guard/circuits/pad_guard.py`, written to `cells/pad_guard_VERSION.spice` and
`cells/io_guard_VERSION.spice`. The chosen version is `esd`. Its devices are listed below with the
thesis's names.

| name | device | anode | cathode | count |
|------|--------|-------|---------|-------|
| D_P1 | diodevdd_4kv and diodevdd_2kv | PAD | X | 1 + 1 |
| D_N1 | diodevdd_4kv | X | VDD | 5 |
| R_P | rppd, 1 x 3.6 um | X | VDD | 1000 Ohm |
| D_N2 | idiodevss_4kv (isolated diodevss, section 3) | Y | PAD | 1 |
| D_P2 | diodevss_4kv | VSS | Y | 5 |
| R_N | rppd, 1 x 3.6 um | Y | VSS | 1000 Ohm |
| MESD | sg13_hv_nmos, 89 fingers of 50 x 0.45 um, in io_guard | VDD | VSS | 4450 um |

PD and PS currents pass D_P1 and D_N1, NS and ND currents D_N2 and D_P2, and PS and ND also pass MESD.
Every instance is repeated, and no own subcircuit carries m=.

## 2. Budgets

### 2.1 Method

`make sizing` runs `python -m agave_guard.analysis.pad_budget`, which simulates each budget term on the
kit's models and prints the hand budget that set each size. The versions are in
`agave_guard/sizing/pad.py` and the decks in `agave_guard/sizing/pad_runs.py`. The figures of this section are its output on
commit 9e8e2b9, and the same figures stand in the CI log of commit a6b0614.

- Forward drops. Each diode group is forced to 1.333 A on its own at -40 and 125 C. The sum of the front
  and backing groups is the diode part of each pad mode.
- Clamp bound. At each ss temperature the clamp may drop 10 V less 0.5 V for wiring less the larger of
  the PS and ND diode sums.
- MESD. The fewest 50 um fingers whose voltage at 1.333 A with the gate on the drain, straps by hand
  included, holds the bound at ss_hot and at ss_cold (the search of `sizing/clamp.py`). Its leakage is
  simulated off at ff_hot and 3.6 V.
- Capacitance. Im(Y11)/omega of the junctions over the pad sweep at every corner, plus the PAD metal of
  the gallery ESD cells that stand for the front devices (esd_vdd4_x1, esd_vdd2_x1 and esd_vss4_x1, read
  from their own extraction in build/extract), plus a pad route estimate of a 10 x 60 um TopMetal1 bus
  (8.6 fF from the kit's extract tech).
- Area. Front cells by their gallery bounding boxes, backing diodes at one eighth of esd_vss4_x8, and
  MESD at the area per um of hvn_f40w50. This is an estimate for the trade only.

### 2.2 Front

The front sets both the pad capacitance and most of the PS and ND drop. The table below gives each front
with five backing diodes a side. Only the second row keeps both the capacitance budget under 300 fF and a
clamp bound that a MESD can meet.

| front (P side; N side) | junction at 1 MHz | metal and route | budget | lowest clamp bound |
|------------------------|-------------------|-----------------|--------|--------------------|
| 4kv; isolated 4kv | 133.1 fF | 87.3 fF | 220.3 fF | 0.74 V |
| 4kv + 2kv; isolated 4kv | 180.2 fF | 118.4 fF | 298.5 fF | 2.59 V |
| 4kv + 4kv; isolated 4kv | 227.2 fF | 127.7 fF | 354.9 fF | 2.69 V |
| 4kv + 4kv; two isolated 4kv (the probe) | 266.0 fF | 165.9 fF | 431.9 fF | 3.52 V |

The worst point of every front is ss_hot with the pad at 3.3 V, where D_P1 is forward biased by 0.3 V.
The chosen front leaves 1.5 fF of the 300 fF row in the hand budget. A run with the three gallery cells'
extracted netlists in the front places reads 289.9 fF at the same point, against the sum of 289.9 fF
(junction and metal, without the route). The pad_guard layout must therefore hold the front's PAD metal
at or under that of the gallery cells. The drawn cell's own extraction reads 111.9 fF on PAD against the
budget's 118.4 fF (doc/pad_guard.md, section 4.3).

### 2.3 Backing count, clamp bound and MESD

The trade below was run for the chosen front. MESD is kept to half of the 1 uA clamp leakage row, so
that the trigger has the other half, and the least area inside that share is chosen.

| backing a side | bound at -40 C | bound at 125 C | MESD | MESD leakage | area |
|----------------|----------------|----------------|------|--------------|------|
| 4 | 2.312 V | 2.521 V | 5600 um | 0.584 uA | 15298 um2 |
| 5 | 2.594 V | 2.808 V | 4450 um | 0.464 uA | 15636 um2 |
| 6 | 2.783 V | 3.000 V | 3900 um | 0.407 uA | 16583 um2 |
| 8 | 2.995 V | 3.190 V | 3500 um | 0.365 uA | 19187 um2 |
| 12 | 3.169 V | 3.375 V | 3150 um | 0.329 uA | 24853 um2 |

Five backing diodes a side and 4450 um of MESD are chosen. The budget of the choice is given below.

| term | -40 C | 125 C |
|------|-------|-------|
| D_P1 (4kv + 2kv) | 4.758 V | 4.663 V |
| D_N1 (5 x 4kv) | 2.149 V | 2.029 V |
| D_N2 (isolated 4kv) | 4.961 V | 4.893 V |
| D_P2 (5 x 4kv) | 1.848 V | 1.734 V |
| PS and PD diodes | 6.906 V | 6.692 V |
| ND and NS diodes | 6.810 V | 6.627 V |
| clamp bound | 2.594 V | 2.808 V |
| MESD at 1.333 A, straps included | 2.479 V (ss_cold) | 2.798 V (ss_hot) |

MESD leaks 0.464 uA at ff_hot and 3.6 V. The clamp bound is therefore about 2.6 V at 1.333 A, where the
rail row allows 6.5 V, and the clamp's trigger must bring MESD's gate to the rail (section 5).

### 2.4 Resistors and leakage

R_P and R_N are 1 kOhm rppd. At DC they hold X at VDD and Y at VSS, and the largest pad current, 0.011 nA,
drops nothing across them. At 10 GHz the backing junctions (about 300 fF a side) are near 50 Ohm, so any R
of a few hundred Ohm or more hides them equally, and the loss row reads 0.15 dB. The thesis's 100 and
200 Ohm values would let more of the backing diodes through at 1 GHz.

## 3. D_N2, settled by LVS

D_N2 needs an anode that is not the substrate. A diodevss_4kv PCell was drawn over nBuLay inside its own
n-well ring (`agave_guard/layout/esd_isolated.py`, `make dn2`), with the schematic
`cells/dn2_probe.spice` naming `idiodevss_4kv` as the kit's deck extracts it. One run through signoff in
a scratch configuration (`--only drc,lvs`) gave the result below.

- DRC was clean in the kit's KLayout deck, with the NBL and nmosi rules at 0 errors.
- LVS matched. The deck writes `D$1 VDD Y PAD idiodevss_4kv m=1`, in the order isolation, p-well anode,
  n+ cathode, and compares m only. A copy with two pins swapped failed LVS, so the order is checked.
- signoff takes the device's subcircuit only from the cell's own files, so every configuration lists
  `benches/lib/idiodevss.lib` beside the schematic.
- The deck extracts no isolbox beside the diode unless Recog.diode and an `isolbox` text are drawn, and
  then with an anonymous isolation net, and signoff refuses isolbox in a schematic. The isolbox is
  therefore inside the project's subcircuit.
- The probe carries no VSS port, because the deck drops a net that reaches no device. In pad_guard VSS
  reaches D_P2 and R_N.

`benches/lib/idiodevss.lib` composes the device of the kit's diodevss_mod junction at the diodevss_4kv
area and perimeter (PWELL to PAD) and the kit's isolbox at the drawn 14.32 x 37.05 um (PWELL to VDD, the
isolation to node 0). The subcircuit has no substrate pin, so every bench holds VSS at node 0 except PD
and ND, where the isolation to substrate junction drops out. tests/test_idiodevss.py holds its forward
voltage and PAD capacitance equal to the plain diodevss_4kv within 1 %. The turned diodevdd_4kv was not
needed.

## 4. Versions against the pad rows

Each version is a schematic-only variant of `signoff/pad_guard.toml` and `signoff/io_guard.toml`. The
chosen version runs in `make test`, the others in `make study`, and CI runs both. All use the chosen MESD
of 4450 um with its gate on its drain. The table gives each row's worst figure over the five locked
corners, with its corner, from the signoff runs of `make test` and `make study` on commit 9e8e2b9.

| row | limit | esd (chosen) | probe | strips_thesis | strips_300f |
|-----|-------|--------------|-------|---------------|-------------|
| pad_leakage | 50 nA | 0.011 (ff_hot) | 0.021 (ff_hot) | 3.06 (ss_hot) | 3.06 (ss_hot) |
| pad_capacitance (1 GHz) | 300 fF | 142.5 (ss_hot) | 216.5 (ss_hot) | 94.3 (ss_hot) | 84.4 (ss_hot) |
| pad_capacitance_junction (1 MHz) | 300 fF | 180.2 (ss_hot) | 266.0 (ss_hot) | 216.0 (ss_hot) | 252.8 (ss_hot) |
| loss_10ghz (stretch) | 1 dB | 0.153 (ss_hot) | 0.405 (ss_hot) | 0.260 (ss_hot) | 0.258 (ss_hot) |
| pad_peak_ps | 10 V | 9.453 (ss_hot) | 8.105 (ss_hot) | 697.6 (ff_hot) | 724.4 (ff_hot) |
| pad_peak_pd | 10 V | 6.848 (ss_cold) | 5.512 (ss_cold) | 701.5 (ss_cold) | 728.0 (ff_hot) |
| pad_peak_ns | 10 V | 6.754 (ss_cold) | 4.546 (ss_cold) | 704.9 (ss_cold) | 721.9 (ff_hot) |
| pad_peak_nd | 10 V | 9.391 (ss_hot) | 7.154 (ss_hot) | 698.6 (ss_cold) | 717.0 (ff_hot) |

The pad benches now start from 0 V, and PD and NS hold 10 pF across the rails (doc/study_triggers.md,
section 6). In the signoff runs of the tree committed as 29dcb17 the strips'
PD and NS read 0.3 to 0.7 V lower (PD 701.0 V and 727.6 V, NS 704.2 V and 721.6 V), and every other
figure of the table is unchanged to the digits shown.

The worst capacitance of every ESD version is at the pad's 3.3 V. The short-circuit copy reads 1.3223 A
and 1.998 ns on every version. The chosen schematic meets every binding row at the five corners. Its PS
and ND peaks leave 0.55 and 0.61 V for wiring, where the budget kept 0.5 V.

The probe meets every row on its schematic, but the gallery cells' metal puts its 1 MHz capacitance at
431.9 fF by hand (section 2.2). The antenna strips are the recorded attempts of the pad-peak rows.
`strips_thesis` is the thesis's largest diode, 60 x 1.9 um, on all four places with 100 Ohm.
`strips_300f` is one minimum-width strip of 0.48 x 250 um on each place, the longest whose front holds
300 fF at 1 MHz with its Metal1 by hand (297.6 fF, `analysis/pad_budget.py --version strips_300f`). Their series
resistance of about 800 Ohm takes the pad to about 700 V, 70 times the limit, so these rows stay pending
under each variant with the figures above. At schematic level the N-side strip is a plain dantenna with
its anode on Y, since its isolated p-well only adds a junction on Y.

## 5. Clamp bound by run

`python -m agave_guard.analysis.clamp_bound` (in `make study`, commit 9e8e2b9) runs PS and ND of the
chosen cell at ss_hot with MESD's gate tied to its drain (gate0) and held under it by one or two
diode-connected hv pMOS of 1000 um each with a 10 kOhm rppd pull-down (gate1, gate2,
`cells/io_guard_esd_gate1.spice` and `_gate2`). The drop is read between VDD and the gate at the pad's
peak. Narrower pMOS diodes did not follow the zap (20 um gave 3.3 V for a one-diode hold).

| gate drive | gate drop at the peak | PS | ND | rail |
|------------|-----------------------|----|----|------|
| tied to the drain | 0 V | 9.453 V | 9.391 V | 2.83 V |
| one pMOS diode | 0.88 V | 10.185 V | 10.123 V | 3.56 V |
| two pMOS diodes | 1.82 V | 11.006 V | 10.944 V | 4.38 V |

Each volt of gate drop costs about 0.85 V of pad peak. A drop of about 0.65 V takes the schematic's PS to
10 V, and with the 0.5 V kept for wiring the budget leaves no room for a drop at all. The trigger must
therefore deliver the full rail to MESD's gate during the zap.

## 6. Planted cases

`python -m agave_guard.analysis.pad_planted` (in `make study`, commit 9e8e2b9) applies each planted case
in tests/cases/faults/ to a copy of `cells/io_guard_esd.spice` and runs the pad benches at the five
corners. The transient stops at 20 ns, because the tails of the planted copies stall in the kit's
breakdown cards. The chosen copy reads the same figures as the 100 ns signoff run to the last digit
printed.

| case | PS | PD | NS | ND | MESD at 1.333 A |
|------|----|----|----|----|-----------------|
| chosen | 9.453 V (ss_hot) | 6.848 V (ss_cold) | 6.754 V (ss_cold) | 9.391 V (ss_hot) | 2.798 V |
| quarter of the pad diodes | 17.37 V (ss_hot) | 14.56 V (ff_hot) | 9.81 V (ss_cold) | 12.48 V (ss_hot) | 2.798 V |
| MESD at half width | 10.74 V (ss_hot) | | | 10.68 V (ss_hot) | 4.129 V |

The quarter case keeps the P-side 2kv (a quarter of 4kv + 2kv is nearest one 2kv) and one backing diode
a side. Its N-side front keeps its isolated 4kv, because the project models no isolated 2kv. It misses
10 V in PS, PD and ND. The half-width MESD misses PS and ND, but it holds 4.13 V at 1.333 A, so it does
not miss the rail peak of 6.5 V. Its NS run stalls at tt under every gmin, method and tolerance tried,
and MESD is not on the NS path, so only PS and ND are run. Both cases become [[fault]] entries with the
pad_guard layout.

## 7. Second figures

Each kind of figure that signoff does not re-simulate is held by a test against a second figure.

| figure | second figure | agreement | test |
|--------|---------------|-----------|------|
| PD peak | hand sum of the front and backing groups at the peak current, by the kit's card | -0.03 % (tt), -2.0 % (ss_hot) | tests/test_pad_second.py |
| capacitance at 1 MHz, tt, pad 0 V | cj0 A / (1 - V/vj)^m of the front devices | 116.70 against 116.70 fF | tests/test_pad_sizing.py |
| capacitance budget | run with the gallery cells' extracted netlists in front | 289.9 against 289.9 fF | tests/test_pad_sizing.py |
| loss at 10 GHz | Y11 through scikit-rf | 0.13288 against 0.13288 dB (tt) | tests/test_pad_benches.py |
| gate drop of the clamp-bound runs | one and two pMOS diodes | 0.5 to 1.5 V and 1.5 to 2.5 V | tests/test_pad_second.py |

## 8. Open items

The layouts of pad_guard and io_guard are not drawn, so every row stays pending under `pad_guard-esd`
and `io_guard-esd` with its schematic figure. The D_N2 probe ran once through signoff in a scratch
configuration and is not in CI. The capacitance budget has 1.5 fF of margin with the
gallery cells' metal. The NS transient on a floating VDD is fragile with the isolbox junctions: the
configurations set gmin to 1e-13 S, which runs every corner of the chosen and probe versions, and the
gate-hold and half-MESD copies still stall in NS. The gate-hold versions are therefore run outside
signoff.
