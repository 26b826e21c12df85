# Rail clamp triggers

## 1. Design

The rail clamp is MESD, an sg13_hv_nmos of 89 fingers of 50 um (4450 um, L = 0.45 um) with its drain on
VDD, and a trigger that drives its gate. The width is the one the pad budget needs (doc/study_pad.md,
section 2.3). A kit diodevss_4kv (D_REV) joins VSS to VDD for the reverse zap, because MESD's drain
junction alone reads about 29 V at 1.32 A with VSS above VDD, and with it the clamp reads under 1 V.

Five triggers are built as Hdl21 generators in `agave_guard/circuits/rail_clamp.py` and
`agave_guard/circuits/level_triggers.py`, sized in `agave_guard/sizing/rc_triggers.py` and
`agave_guard/sizing/level_triggers.py`. The four of the thesis (ESD Protection Design for High-Frequency
Input/Output Terminal and Power Terminal Application, section 3.1) are moved from 1.8 V to 3.3 V. The
fifth, rc_hold, is the RC detector with a timed hold that the plan names. Every R and C is a kit device
(rppd, cap_cmim or hv MOS).

| trigger | parts | sizes |
|---------|-------|-------|
| rc_inverter | R1 to VDD, C1 to VSS, one inverter | R1 100 kOhm, C1 1.0 pF (tau 100 ns), inverter 400 / 100 um |
| rc_hold | RC detector, one-shot hung from VDD, three inverters, gate network | detector 5.2 kOhm and 0.22 pF (1.1 ns), hold 890 kOhm and 2.0 pF (1.8 us), last pMOS 400 um |
| diode_trigger | string, R1, two inverters | five nMOS diodes of 5 / 1 um, R1 100 kOhm |
| positive_feedback | R1, string, MN1, MP1, Rg | R1 100 kOhm, MN1 2 um, MP1 200 um, Rg 2 kOhm |
| double_detector | RC detector on MP1, string on MN1 and MP2, stacked MP1 and MP2, Rg | R1 R2 100 kOhm, C1 1 pF, MP1 MP2 400 um, Rg 2 kOhm |

### 1.1 rc_hold

The detector (RD to VDD, CD to VSS) lags a fast edge of the rail. The HBM edge lifts VDD by volts in a
fraction of a nanosecond, while the 25 ns power-on at 3.6 V leaves it only 0.16 V behind. The lag turns
on a set inverter (MPS, 32 um), skewed so that it trips before the driver's first inverter. Its output
fires MNF (100 um), which discharges the hold node. The hold node hangs from VDD on a 2 pF cap_cmim with
890 kOhm of rppd back to VDD, so it follows any ramp of the rail and recovers only through the resistor.
While it is low, MPH holds the driver's first node high, MN1H (gated by the hold node) takes MN1 out of
that contest, and the three inverters keep MESD's gate at the rail. A 100 kOhm rppd
holds the gate low at a supply below the transistors' thresholds, and a 1.9 pF cap_cmim from VDD to the
gate turns MESD on by coupling before the driver has switched.

The hold must outlast the HBM source's charge. With a hold time constant of 0.9 us, MESD let go at about
0.9 us at ff_cold while the source still held about 5 V, and the rail climbed to 4.9 V after it. With the
chosen 1.8 us the gate still follows the rail at 1.5 us at ff_cold and ss_hot, the two corners whose
waveforms were read. After a zap on a powered rail the gate falls slowly, because MESD's gate-drain and
coupling capacitance hold the rail's rise to what the last nMOS (6 um) can sink. That slow rise does not
trip the detector again. Prototypes run during the sizing bound the last nMOS from both sides. With 10 um
and a stronger second inverter the clamp oscillated after a powered zap at ff_hot (55 mA at 10 us), and
with 3 um the 25 ns power-on coupled the gate up (12 % droop at ff_hot).

## 2. Diode-string window

`python -m agave_guard.sizing.triggers` (in `make sizing`) finds the string before any bench. It runs
each kind and count from 1 to 10 on the kit's models. The leakage is taken at 3.6 V, 125 C and mos ff,
and the onset at -40 C and mos ss. The onset is the supply at which the string passes 10 uA into R1 = 100
kOhm, with its foot at an inverter trip point of 1 V. MESD's own 0.464 uA at ff_hot leaves the string
0.536 uA. A p+ in n-well diode is simulated as the kit's pnpMPA with its collector on VSS. The table
below gives the fewest stages of each kind inside that budget, from a run of the tree committed as
9361073.

| string stage | stages | leakage at 3.6 V, 125 C | onset at -40 C |
|--------------|--------|-------------------------|----------------|
| pnpMPA 10 x 10 um | none up to 10 | 2469 uA at 7 to 10 stages | |
| pnpMPA, fifty 2 um2 | none up to 10 | 253 uA at 8 to 10 stages | |
| nMOS diode 5 / 1 um | 5 | 0.444 uA | 8.66 V |
| nMOS diode 1 / 1 um | 5 | 0.122 uA | 9.44 V |
| nMOS diode 1 / 2 um | 5 | 0.071 uA | 11.40 V |
| pMOS diode 1 / 2 um | 5 | 0.381 uA | 10.07 V |

The window is empty. The string with the lowest onset that keeps the leakage row, five nMOS diodes of 5 /
1 um, turns on at 8.66 V at -40 C, 6.07 V over the 2.594 V clamp bound and 2.16 V over the 6.5 V rail
row. Any trigger that turns MESD on only above an onset over 3.6 V cannot pass PS or ND, as review
finding 22 reasons. The diode trigger, the positive feedback and the double detector take this string and
are benched for the comparison. The single 10 x 10 um pnpMPA and fifty 2 um2 devices differ by 5 to 10
times from seven stages up, because ngspice scales the base-collector current with the square of the
area. That disagreement is a listed miss in tests/test_triggers.py.

## 3. Comparison

The five candidates run the locked rail_clamp rows in `signoff/clamp_triggers.toml` at schematic level,
with the five locked corners and the 20 mismatch samples. The chosen trigger and the reference run in
`make test`, and the other three in `make study`. CI runs both targets, so every candidate runs in CI.
`python -m agave_guard.analysis.triggers` (in `make study`) reads signoff's values and runs the io_guard
PS and ND benches with each trigger driving MESD at the five corners. The table below, like the thesis's
table 3.6, gives the worst value of each row with its corner, from a run of the tree committed as
9361073.

| trigger | slow power-on | fast power-on droop | release at 10 us | leakage at 125 C | rail peak | PS | ND | area |
|---------|---------------|---------------------|------------------|------------------|-----------|----|----|------|
| rc_inverter | 0.526 uA | 76.6 % (ff_hot) | 0.515 uA | 0.515 uA | 10.71 V (ff_cold) | 11.37 V (3 us) | 11.46 V (3 us) | 7460 um2 |
| rc_hold | 0.549 uA | 0.89 % (ff_hot) | 0.537 uA | 0.535 uA | 3.32 V (ss_hot) | 9.55 V | 9.48 V | 12390 um2 |
| diode_trigger | 0.945 uA | 0.34 % (ss_hot) | no value at ff_cold, 0.844 uA elsewhere | 0.844 uA | 8.25 V (ss_cold) | 14.62 V | 14.54 V | 6490 um2 |
| positive_feedback | 0.505 uA | 2.82 % (ff_hot) | 0.500 uA | 0.500 uA | 10.86 V (ss_cold) | 13.27 V | 13.21 V | 6520 um2 |
| double_detector | 0.850 uA | 0.69 % (ff_hot) | 0.840 uA | 0.840 uA | 10.70 V (ff_cold), no value at tt | 14.95 V | 14.86 V | 8460 um2 |

The limits are 1 uA for the currents, 10 % for the droop, 6.5 V for the rail peak and 10 V for PS and ND.
Every candidate reads under 1 V on the reverse zap and meets the HBM source rows, except where its tt
deck stopped. The leakage and release figures at 125 C are mostly MESD's own 0.464 uA. The area is a
hand estimate of the drawn devices without routing, with MESD and D_REV at the gallery cells' rates.

Notes on the figures:

- The RC inverter false-triggers on the fast power-on at every corner and sample (66 to 77 %), as the
  thesis found. Its gate also starts to fall within 50 ns of a zap (2.25 V at 50 ns and 1.53 V at 100 ns
  at ss_hot), while the source still drives the rail, so the rail climbs to 10.7 V. The pad follows it
  late: in the review's 3 us runs of the pad benches (section 6) PS reads 11.35 to 11.37 V and ND 10.82 to
  11.46 V between 0.9 and 1.1 us at four corners, where the pad benches' 50 ns window reads 9.70 V and
  9.64 V at ss_hot. The table gives the 3 us figures. The first run of this table read ND 16.72 V from an
  operating point that had pre-charged the floating rail (section 6). The choice does not change, since
  rc_inverter misses the droop and rail rows.
- The three level triggers leave MESD's gate 4.9 to 7.3 V under the rail at the pad's peak, so PS and ND
  read 13.2 to 15.0 V.
- The positive feedback did not latch. It lets go after the powered zap (0.500 uA at 10 us) and from the
  started-high state of the leakage bench. A probe during the sizing read its node RD only 44 mV under VDD
  at 3.6 V and ff_hot with the gate forced high, too little to hold MP1 on.
- Some transients of the level triggers stop in ngspice (timestep too small). The double detector's tt
  deck stops at 709 ns with the rail near the kit's 10 V substrate-diode breakdown (dsub_4kv, ibv = 0), and
  the diode trigger's powered zap at ff_cold stops 0.15 ns in. signoff lists no value for such a row, and
  each is written in signoff/pending as a miss.
- The 200 ps stretch row reads 5.80 V on rc_hold (ss_hot), 10.71 V on the reference and 10.86 V on the
  positive feedback. The diode trigger's and double detector's fast decks stop in the tail at one and at
  four corners, 0.58 to 0.75 us into the zap.

## 4. Choice

The trigger is chosen from the binding rows of rail_clamp and the PS and ND rows of io_guard alone. A
trigger that meets every one is taken first, then the least leakage at 125 C, then the least area.
rc_hold is the only one that meets every binding row, so it is chosen. `choose` in
`agave_guard/analysis/triggers.py` applies the rule, and tests/test_clamp_triggers.py holds it with
unequal values in both orders.

rc_hold keeps 0.45 V of the 10 V pad budget at ss_hot (PS 9.55 V), where the pad study kept 0.5 V for
wiring. Its gate stands 0.10 V under the rail at the pad's peak, and with MESD's gate tied to its drain
the same schematic reads 9.45 V. The layout must keep the PS path's wiring under about 0.34 Ohm, or MESD
is widened inside the leakage row (0.535 uA now). The pad budget is never eased for it.

## 5. Planted faults on the choice

The two planted faults of the clamp are patches in tests/cases/faults/ that the study applies to a copy
of cells/rail_clamp_rc_hold.spice. It runs the row each one must flip at the five locked corners, from
the run of the tree committed as 9361073. The table below gives their worst figures.

| fault | patch | row | figure | result |
|-------|-------|-----|--------|--------|
| trigger capacitor ten times larger | trigger_cap_x10 (CD 12 x 12 um to 37.95 x 37.95 um) | droop_fast_power_on | 76.6 % (ff_hot) | flips |
| clamp nMOS at half width | clamp_half (44 of 89 fingers) | rail_peak_hbm | 4.20 V (ss_hot) | does not flip |

The half-width fault does not flip the 6.5 V rail peak, because the width is set by the pad budget, and
it stays listed in signoff/pending with its figure. The study also runs its own bench decks on the chosen
cell at the five corners and compares them with signoff's values. The largest gap is 1.3e-5 %.

## 6. Review of the chosen trigger

One helper session, given only the specification and the change (the reverse diode and rc_hold), worked
six failing cases through an earlier version by simulation. The fixes and the cases that stay open are
below, and doc/design_review.rst, section 5, holds them as rows.

- A hold of 0.9 us ended while the source still drove the rail, 8.31 V at fs, -40 C, bcs. The hold is now
  1.8 us and the HBM benches run 3 us. The helper's 45 unpowered crossings of the 1.8 us hold, run
  before the set stage was widened, read at most 3.29 V.
- A second zap 300 ns into the hold coupled the hold node up until MN1 won over MPH and the gate fell
  (7.30 V at tt). MN1H now takes MN1 out while the hold node is low. tests/test_clamp_triggers.py holds a
  second zap at 300 ns (ss_hot) and at 1.3 us (ff_cold) under 6.5 V, and they read 3.10 V and 2.20 V.
- A zap on a rail powered through 50 Ohm fired the one-shot late and PS read 10.7 V at tt and 11.1 V at
  ss_hot. The set inverter and MNF were widened, and the same case reads 9.84 V, held by a test. Through
  3 Ohm the supply slows the rail's rise, the one-shot fires about 2.3 ns into the zap, after the pad's
  peak, and PS reads about 12.2 V at tt. The locked PS row is unpowered, and the case stays as a listed
  miss (strict xfail) in tests/test_clamp_triggers.py.
- A power-on edge faster than the locked 25 ns couples the gate up through CC and MESD's gate-drain
  capacitance. A 10 ns edge reads 26 % droop at ff_hot, a listed miss in tests/test_clamp_triggers.py.
- A zap on a powered rail holds the supply near 1 V for the hold's length, up to about 2 us. The
  helper's runs of the earlier versions found no relaxation oscillation over 90 crossings at 50 Ohm,
  nor at 3 to 20 Ohm at three corners. The present version's release row reads at most 0.537 uA at the
  five locked corners.
- The leakage bench's started-high state sets only the gate, so it does not start the one-shot. The hold
  node recharges through RH whatever the output does, so rc_hold has no second stable state, and the
  release runs agree.
- The wiring study of the pad_guard layout (doc/pad_guard.md, section 7) put MESD's hand strap
  resistance in series with its drain and source. On io_guard with rc_hold, ND at tt then read 15.6 V
  with the rail at 10.7 V, and the outcome did not follow the resistance (1 mOhm 15.8 V, 10 mOhm 9.19 V,
  none 9.17 V). The waveforms showed the cause in the bench, not in the clamp: the operating point had
  settled the floating pad and VSS on a second solution with the rail at 9.77 V before the zap, so the
  detector saw no edge. Holding the pad at 0 V for the operating point moved the second solution to ND at
  ss_cold (14.66 V, the rail at 9.32 V before the zap). The PS, PD and ND benches therefore start from
  0 V (uic), as an unpowered part does, with only the HBM source's plate charged. NS keeps its operating
  point, because from 0 V its floating VDD stops ngspice near 1.4 ns at ss_hot and ff_hot, and the clamp
  carries none of its current. With the strap resistors every ND case now reads 9.17 to 9.23 V at tt, and
  tests/test_clamp_triggers.py holds it under 10 V with 1, 10 and 33 mOhm in MESD's drain and source. The
  io_guard signoff figures moved by under 0.1 mV.

## 7. Skewed corners

`python -m agave_guard.analysis.triggers --skewed`, the last step of `make skewed`, ran once outside CI
on the tree committed as 9361073. It runs the fast and slow power-on and the leakage benches of every
candidate at sf and fs, with rppd and cap_cmim at bcs and at wcs, at -40 C and 125 C and 3.6 V (eight
crossings). The kit's diode cards have no skewed corner, so those runs take dio_tt. The table below gives
the worst of the eight for each bench.

| trigger | fast power-on droop | slow power-on | leakage |
|---------|---------------------|---------------|---------|
| rc_inverter | 75.6 % (fs, wcs, 125 C) | 0.255 uA | 0.245 uA |
| rc_hold | 0.90 % (sf, wcs, 125 C) | 0.268 uA | 0.253 uA |
| diode_trigger | 0.32 % | 0.473 uA | 0.467 uA |
| positive_feedback | 0.69 % | 0.246 uA | 0.240 uA |
| double_detector | 0.55 % | 0.475 uA | 0.466 uA |

No crossing moves rc_hold past a row, so no corner is added to the configuration. The full sweep of every
bench over every crossing is still open (brief:corner_sweep).
