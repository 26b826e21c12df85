# Probes for review cases 2, 3 and 4

## 1. Set-up

Cases 2, 3 and 4 of issue 8 were checked with three DC and AC decks on the kit's device models. The
blocks themselves were not built. Each deck is a plain ngspice deck that prints its figures as
`name = number` with the unit in the name. The decks are listed below.

| case | deck | models | temperatures |
|------|------|--------|--------------|
| 2 | benches/probes/case2_string.sp | dio_tt, hbt_typ, mos_tt | 125 C and -40 C |
| 3 | benches/probes/case3_pad_diodes.sp | dio_tt | 27 C and 125 C |
| 4 | benches/probes/case4_clamp_width.sp | mos_ss | 125 C |

Every deck was run with ngspice 45 on one thread from a directory that holds the kit's .spiceinit, as
shown below. PDK must be set because the .spiceinit builds the OSDI paths from it, and the machine's
environment sets it to sky130A.

```
cd /tmp/h2
cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1
ngspice -b /work/main/benches/probes/case2_string.sp
```

## 2. Case 2: string diodes as substrate PNPs

The deck builds strings of 5, 6 and 7 stages across 3.6 V in four forms:
- 10 x 10 um dpantenna, as the plan simulates them;
- pnpMPA with a 100 um2 emitter (a = 100p, p = 40u, ac = 255p, pc = 66.6u from the PCell's rules),
  emitter on the anode, base on the cathode and collector on VSS;
- the same emitter area as 50 parallel pnpMPA of the card's default 2 um2 (m = 50), collector on VSS;
- the 100 um2 pnpMPA with its collector on its own base, which loses no current to VSS.

The 50-device form is the reference for the substrate PNP. ngspice scales the pnpMPA base-collector
reverse current with the square of a (section 5.1), and that inflates the 100 um2 form.

The leakage at 3.6 V and 125 C is given in the table below in uA. The collector current is the current
drawn minus the current that leaves the last base.

| stages | dpantenna | pnpMPA, collector on base | 50 x 2 um2, drawn | into collectors | out of last base | 100 um2, drawn |
|--------|-----------|---------------------------|-------------------|-----------------|------------------|----------------|
| 5 | 47.4 | 2584 | 16886 | 16817 | 68.9 | 16902 |
| 6 | 12.9 | 101.9 | 1815 | 1813 | 1.72 | 1902 |
| 7 | 2.50 | 8.77 | 299.6 | 299.6 | 0.078 | 1184 |

The PNP beta of the 50-device form at these currents is listed below as Ic/Ib of the first and the last
stage. The 100 um2 form reads the same to within 0.04.

| stages | first stage | last stage |
|--------|-------------|------------|
| 5 | 1.67 | 2.17 |
| 6 | 2.16 | 2.18 |
| 7 | 2.23 | 2.18 |

With collectors on VSS the 50-device strings draw 6.5, 17.8 and 34.2 times the current of the same
junctions with collectors on their bases. The case's factor (beta+1)^((n-1)/2) gives 10.1, 18.0 and 32.1
at a beta of 2.18. Five stages fall short of it because the top stage carries about 17 mA and its beta
drops to 1.67. Note that the pnpMPA emitter junction alone already passes 3.5 times (7 stages) to
55 times (5 stages) the dpantenna current. The dpantenna card has a forward knee at 0.30 uA/um2 and is
marked as fitted in reverse only. Seven stages therefore draw 300 uA on the pnpMPA card against 2.5 uA
on the dpantenna card.

The voltage at 8 uA and -40 C is given in the table below in volts. For the PNP forms it is read at 8 uA
out of the last base, the current a trigger resistor would see, and for the 50-device form also at 8 uA
drawn from the top.

| stages | dpantenna | 50 x 2 um2, out | 50 x 2 um2, drawn | 100 um2, out | collector on base |
|--------|-----------|-----------------|-------------------|--------------|-------------------|
| 5 | 4.24 | 4.18 | 3.94 | 4.18 | 4.03 |
| 6 | 5.09 | 5.04 | 4.69 | 5.04 | 4.84 |
| 7 | 5.94 | 5.92 | 5.44 | 5.92 | 5.65 |

At the six-stage onset the model's beta is 0.61 (first stage) and 0.59 (last stage). The onset read out
of the last base lies within 0.07 V of the dpantenna figure.

Four strings of four diode-connected hv MOS were run at the same two points. The nMOS bulk is on VSS and
the pMOS bulk on its own source. The figures are listed below.

| string | leakage at 3.6 V, 125 C (uA) | voltage at 8 uA, -40 C (V) |
|--------|------------------------------|----------------------------|
| 4 x sg13_hv_nmos, W/L = 1/1 um | 0.88 | 4.92 |
| 4 x sg13_hv_nmos, W/L = 1/2 um | 0.43 | 6.08 |
| 4 x sg13_hv_pmos, W/L = 1/1 um | 1.72 | 5.30 |
| 4 x sg13_hv_pmos, W/L = 1/2 um | 0.77 | 6.49 |

Verdict. The case holds on the kit's models, and it is stronger than stated. Modelled as pnpMPA with its
collector on VSS, the best string of five to seven 10 x 10 um stages (seven) draws 300 uA against the
1 uA leakage limit, while the onset at -40 C hardly changes. Note that the kit does model this parasitic
(pnpMPA), against the wording of design review finding 6. The dpantenna figures here also differ from
that finding, which gives 3.9 uA for six diodes and 1.05 to 1.5 uA for seven. Three of the four MOS
strings stay under 1 uA and 6.5 V at these two points at tt.

## 3. Case 3: kit ESD diodes against antenna diodes

One diodevdd_4kv and one diodevss_4kv (ports VDD, PAD, VSS) are compared with 60 x 1.9 um dpantenna and
dantenna. A minimum-width strip of each antenna diode (0.48 x 600 um) is added, because the perimeter
part of the antenna cards has a lower Rs Cj than the area part. Forward voltage and capacitance are at
27 C, and the reverse leakage at 3.6 V is at 125 C. The capacitance is Im(Y)/omega at 1 MHz and 0 V.
The figures are listed below.

| device | forward voltage at 1.333 A (V) | capacitance (fF) | pad leakage (nA) |
|--------|--------------------------------|------------------|------------------|
| diodevdd_4kv | 6.58 | 61.0 | 0.0062 |
| diodevss_4kv | 4.94 | 65.9 | 0.0107 |
| dpantenna 60 x 1.9 um | 1787 | 98.6 | 0.0123 |
| dantenna 60 x 1.9 um | 2218 | 109.1 | 3.06 |
| dpantenna 0.48 x 600 um | 548 | 281.6 | not run |
| dantenna 0.48 x 600 um | 657 | 291.8 | not run |

Each ESD diode also holds its own n-well to substrate diode between VDD and VSS. It leaks 5.86 nA at
3.6 V and 125 C, so every instance adds that much to the rail leakage.

Verdict. The case holds. A single ESD diode takes 4.9 V to 6.6 V at the HBM peak, while antenna diodes of
about 300 fF take 548 V and more. The minimum-width dpantenna strip reads about 410 Ohm (V/I), a little
below the case's 477 Ohm bound, because the bound uses the area part of the card only. The conclusion
does not change.

## 4. Case 4: MESD width

MESD is an sg13_hv_nmos with L = 0.45 um, gate on drain, source and bulk at 0 V, at mos_ss and 125 C,
forced to 1.333 A. Each width was run as one instance of 50 um fingers (ng) and as parallel single 50 um
fingers (m), because the two forms read differently. The drain voltages are listed below.

| total width (mm) | ng fingers | drain voltage, ng form (V) | drain voltage, m form (V) |
|------------------|------------|----------------------------|---------------------------|
| 1.00 | 20 | 6.69 | 6.71 |
| 1.05 | 21 | 6.52 | 6.54 |
| 1.10 | 22 | 6.36 | 6.39 |
| 1.50 | 30 | 5.27 | 5.41 |
| 2.00 | 40 | 4.33 | 4.43 |
| 3.00 | 60 | 3.38 | 3.39 |
| 4.00 | 80 | 2.87 | 2.87 |

The plan's 4.44 V at 2 mm is within 0.01 V of the m form. Widening MESD from 2 to 3 mm frees 0.95 V (ng) or
1.04 V (m) of the 10 V pad peak, and 4 mm frees 1.46 V or 1.56 V. The half-width fault flips the
6.5 V rail peak only while the full width is at most 2.1 mm, because 1.05 mm still holds 6.52 V and
1.1 mm already passes at 6.36 V. At 3 mm the half width holds 5.27 V and the fault cannot be caught.

Verdict. The case holds. A wider MESD is a direct gain in the PS and ND pad peaks, and every width that
gives that gain puts the half-width fault out of reach. The margin at the 2.1 mm limit is 0.02 V (ng
form), which the finger form alone can shift.

## 5. Model behaviour found on the way

### 5.1 pnpMPA base-collector current

In ngspice 45 the reverse base-collector current of pnpMPA grows with the square of the emitter area
parameter a. The case 2 deck reads 780 nA for one 100 um2 device and 15.7 nA for 50 devices of 2 um2 at
1 V and 125 C, which is the factor of 50 that the square law predicts. A plain Gummel-Poon card run outside
the decks showed the same behaviour with area and areab, so it comes from the simulator and not from the
kit's card. A pnpMPA larger than the fitted 2 um2 device is therefore better described with m.

### 5.2 Forward cards of the diodes

The dpantenna card limits forward current with a knee (ik) of 0.30 uA/um2, about 30 uA for 10 x 10 um,
and it states that the forward bipolar effect is not modelled. The five-stage dpantenna string at 125 C
runs above that knee. The diodevss_mod knee is 0.18 mA per unit area (12 mA for diodevss_4kv), far
below the HBM current.

### 5.3 ESD diode library

The diodevdd_4kv subcircuit in sg13g2_esd.lib closes with `.ends diodevdd_4kv_mod`, which ngspice
accepts. Its VDD to VSS diode (dsub_4kv_mod, bv = 10, ibv = 0) breaks down sharply. With the pad on VDD
one diodevdd_4kv carries 16 uA at 10.5 V, 227 mA at 10.75 V and 12 A at 11 V, at 27 C.

### 5.4 Convergence

The -40 C sweep of case 2 starts only through ngspice's transient fallback, after gmin and source
stepping fail. The MOS onsets agree with an earlier separate run of those strings.

## 6. Not run

Cases 2 and 3 ran at tt only, and case 4 at ss and 125 C only. No trigger resistor, inverter or MESD was
attached to the strings, and no HBM transient, wiring resistance or pad-peak budget was run. String
counts other than five to seven, MOS strings other than the four listed, and the leakage of the
minimum-width antenna strips were not run. Nothing was laid out or extracted.
