# Primitives gallery

## 1. Design

The primitives of the input protection cell are antenna-diode strips inside tap rings and rppd resistor
strings. The rail clamp adds multi-finger hv MOS arrays (section 7), and the capacitor DAC of the next
release adds common-centroid cap_cmim arrays (section 6). The devices are the kit's SG13_dev PCells
(dantenna, dpantenna, rppd, nmosHV, pmosHV, cmim). The rings, the Metal1
that joins the strips and the straps between resistor segments are drawn by the library. Sizes come from
`agave_guard/sizing/primitives.py`, which both the layout (`agave_guard/layout/`) and the Hdl21
generators (`agave_guard/circuits/gallery.py`) read.

A dantenna strip set sits inside a closed p+ substrate ring, which is its anode. A dpantenna strip set
sits in an n-well closed by an n+ ring, which is its cathode, and a p+ substrate ring surrounds the
n-well at 1 um. An rppd string sits inside a p+ substrate ring, which is the resistor's bulk terminal.
Every ring is 0.5 um of Activ with one row of contacts and Metal1 over its whole width.

## 2. Parameters

The parameters of each primitive are listed below, with sizes in um.

| primitive | parameter | meaning |
|-----------|-----------|---------|
| diode strip | device | dantenna or dpantenna |
| diode strip | count | strips in parallel, stacked along y |
| diode strip | w, l | each strip's Activ along x and y |
| diode strip | gap | Activ space between strips (0.5), so the pitch is l + gap |
| rppd string | count | segments in series, side by side along x |
| rppd string | w, l | each segment's body along x and y |
| rppd string | gap | GatPoly space between segments (1.0), so the pitch is w + gap |
| ring | kind, width | p+ substrate tap or n+ tap in n-well, 0.5 wide |

The Metal1 over the strips is joined across the gaps, so the strips' cathode (dantenna) or anode
(dpantenna) is one Metal1 plate. A lone strip smaller than 0.09 um2 of Metal1 gets its Metal1 grown to
meet M1.d.

## 3. Ports

Each gallery cell has the ports below, labelled on Metal1 in its top cell.

| cell kind | ports |
|-----------|-------|
| dantenna strips | A (substrate ring), C (strip Metal1) |
| dpantenna strips | A (strip Metal1), C (n-well ring), SUB (substrate ring) |
| rppd string | T1, T2 (end heads), SUB (substrate ring) |

## 4. Gallery and figures

The gallery holds the cells below. Every figure in this section comes from `signoff run
signoff/primitives.toml` on commit 3a1960b, at tt, on the netlists that Magic extracted with capacitance
("c"). That run ends in SIGNOFF PASS, with DRC, LVS and extraction clean on all fourteen cells.

| cell | size | area (um2) | simulated | by hand | error |
|------|------|------------|-----------|---------|-------|
| dant_min | 1 x 0.48 x 0.48 | 10.76 | 0.3148 fF | 0.3046 fF | +3.36 % |
| dant_w20 | 1 x 20 x 1.9 | 107.16 | 38.47 fF | 38.32 fF | +0.39 % |
| dant_w40 | 1 x 40 x 1.9 | 201.16 | 76.74 fF | 76.45 fF | +0.38 % |
| dant_w60 | 1 x 60 x 1.9 | 295.16 | 114.97 fF | 114.58 fF | +0.34 % |
| dant_x16 | 16 x 3.75 x 1.9 | 266.58 | 114.98 fF | 115.18 fF | -0.18 % |
| dant_sq5 | 1 x 5 x 5 | 60.84 | 24.79 fF | 24.64 fF | +0.59 % |
| dpant_min | 1 x 0.48 x 0.48 | 45.70 | 0.3229 fF | 0.3140 fF | +2.82 % |
| dpant_w20 | 1 x 20 x 1.9 | 214.97 | 35.02 fF | 34.87 fF | +0.42 % |
| dpant_w40 | 1 x 40 x 1.9 | 378.57 | 69.78 fF | 69.49 fF | +0.42 % |
| dpant_w60 | 1 x 60 x 1.9 | 542.17 | 104.49 fF | 104.10 fF | +0.38 % |
| dpant_n10 | 1 x 10 x 0.48 | 110.05 | 5.695 fF | 5.621 fF | +1.33 % |
| rppd_min | 1 x 0.5 x 0.5 | 20.17 | 393.9 Ohm | 396.9 Ohm | -0.76 % |
| rppd_x4 | 4 x 2 x 4 | 122.93 | 2207.6 Ohm | 2213.8 Ohm | -0.28 % |
| rppd_long | 32 x 0.5 x 20 | 1235.7 | 329.48 kOhm | 333.33 kOhm | -1.16 % |

The size is count x w x l in um. The capacitance is Im(Y)/omega at 1 MHz and 0 V (benches/prim_cap.sp),
where the models' series resistance cannot hide junction capacitance. The resistance is the current at
0.1 V (benches/prim_res.sp). Each row holds the error within 5 % (capacitance) or 3 % (resistance).

The hand capacitance (`agave_guard/sizing/hand.py`) is the junction cj0 A + cjsw P from the kit's
diodes.lib, plus the Metal1 plate that joins the strips. The plate covers the strips less 0.125 um at each
edge. Over the strips it lies on the diode's own net and adds no area capacitance, so only its edge
counts, at the kit's Metal1 fringe coefficient of 44.749 aF/um. Over the gaps between strips it adds
35.015 aF/um2. The plate is 4 to 6 % of the thesis-size strips and about 17 % of the smallest ones.

A first hand figure charged the plate's area at 58.168 aF/um2 instead of its edge. It agreed within 2 %
on the 1.9 um strips, whose edge and area happen to give about the same figure, but read 23 % low on
the 0.48 um cells. `signoff extract` on six more strip sizes in a scratch copy (0.48 x 2, 1 x 1, 2 x 2,
5 x 5, 10 x 1 and 10 x 0.48 um) then showed the extracted plate capacitance following the drawn Metal1 edge
at 48 to 52 aF/um with no area term. The 5 x 5 and 10 x 0.48 um cells were added to the gallery to hold that.

The hand resistance is the sheet resistance of res_typ (260 Ohm/sq) over w + 6 nm, plus 35 Ohm um at
each end of each segment, both read from the kit's model files.

## 5. Forward voltage

The 60 x 1.9 um dpantenna carries 1.33 A at 1782.5 V in the same run (the `vf_dpant_w60_v` figure of
benches/prim_cap.sp, which has no row). By hand, the area, perimeter and corner diodes' series
resistances in parallel give 1339.3 Ohm, so 1781.2 V is ohmic and about 1.3 V is junction.
`tests/test_forward.py` simulates the schematic and holds the difference between 0 and 2 V.

## 6. Capacitor arrays

### 6.1 Design

A capacitor array places equal units of the kit's cmim PCell on a regular grid, each unit belonging to
the group that its letter in the placement pattern names. The top plates of all units form the shared
plate T, which is one TopMetal1 sheet over every unit and every gap. Each unit keeps the PCell's own
Metal5 bottom plate (0.6 um around the MIM) and reaches its group's Metal4 track through one Via4
under the unit. Every column carries one track for each group that it holds, and the tracks of a column
end together under its top unit. Under the plates the tracks are shielded from T, which sees them only
across the 0.6 um gaps between rows. The tracks drop to one Metal3 bus for each group below the array,
and the buses are of equal length.

When the array has dummies, one ring of dummy units surrounds the pattern. Their top plates are part
of the T sheet, and their bottom plates are joined into one Metal5 frame that a via stack ties to the
substrate ring. An edge unit therefore sees the same neighbours as an inner one. Note that the
dummies load T with their own capacitance to SUB (20 units of 151.6 fF in a 4 x 4 array), which is
larger than either group.

A closed p+ substrate ring (0.5 um, as in section 1) surrounds the array and the buses. It carries no
PWell block, so Magic extracts cap_cmim and not cap_rfcmim.

### 6.2 Parameters and ports

The parameters of an array are listed below, with sizes in um.

| parameter | meaning |
|-----------|---------|
| w, l | each unit's MIM along x and y |
| pattern | rows of group letters, top row first (A to Z, T excluded) |
| dummies | one ring of dummy units around the pattern |

The pitch is the unit plus 1.8 um (two Metal5 enclosures and the 0.6 um Metal5 space). The ports are
labelled in the top cell on the metals below.

| port | metal | net |
|------|-------|-----|
| T | TopMetal1 | shared top plate, the PLUS terminal of every unit |
| A, B, ... | Metal3 | one group's bottom plates, at the left end of its bus |
| SUB | Metal1 | substrate ring and the dummies' bottom plates |

The schematic holds one cap_cmim for every drawn unit, the dummies included, which sit between T and
SUB. LVS merges the parallel units of each net pair, so its 1 % size match would catch a unit wired to
the wrong group.

### 6.3 Gallery and figures

The gallery holds the arrays below, all of 10 x 10 um units (151.6 fF each by the kit's model). The area
is the signoff figure of the cell.

| cell | pattern | A : B | dummies | units | area (um2) |
|------|---------|-------|---------|-------|------------|
| cmim_cc2 | AB, BA | 2 : 2 | no | 4 | 793.86 |
| cmim_cc4 | ABBA, BAAB, BAAB, ABBA | 8 : 8 | yes | 36 | 5688.5 |
| cmim_cc6 | BBABBA, BABBAB, ABBABB, repeated | 12 : 24 | yes | 64 | 9806.7 |
| cmim_side4 | AABB in every row | 8 : 8 | yes | 36 | 5688.5 |

The figures below come from `signoff run` on a scratch configuration that held these four cells and the
prim_cmim rows of `signoff/primitives.toml`, on the working tree before commit 90a9831, at tt and on the
netlists that Magic extracted with capacitance ("c"). That run ends in SIGNOFF PASS, with DRC, LVS and
extraction clean on all four cells. `signoff run signoff/primitives.toml` on commit 90a9831 gave the
same ratio errors and the same two 20-sample sigmas. benches/prim_cmim.sp drives T with 1 V at 1 MHz and holds every group
plate and SUB at 0 V, and each group's capacitance is the current in its own source over omega. The
ratio error is the measured ratio B/A against the drawn unit-count ratio
(`agave_guard/analysis/cmim_figures.py`).

| cell | A (fF) | B (fF) | ratio error | T to A wiring | T to B wiring |
|------|--------|--------|-------------|---------------|---------------|
| cmim_cc2 | 306.04 | 306.01 | -0.0091 % | 2.84 fF | 2.81 fF |
| cmim_cc4 | 1226.23 | 1226.17 | -0.0047 % | 13.43 fF | 13.37 fF |
| cmim_cc6 | 1839.81 | 3677.85 | -0.0481 % | 20.61 fF | 39.45 fF |
| cmim_side4 | 1225.98 | 1225.92 | -0.0050 % | 13.18 fF | 13.12 fF |

Each row holds the ratio error within 0.5 % at tt. Solved from the cmim_cc6 pair, the wiring between T
and a group is 1.57 fF for each unit, most of it the T sheet over the unit's Metal5 enclosure, and
0.30 fF for each track. Because every column carries a track for both groups, the tracks do not follow
the 1 : 2 count of cmim_cc6, and that is its remaining -0.048 %. The same netlists at ss_hot and
ff_cold (`signoff sim` with `--corner ss_hot,ff_cold`) give ratio errors within 0.006 % of those at tt.

### 6.4 Centroids and gradients

The drawn centroid of each group is traced from its bus label through the vias to the MIM shapes
(`python -m agave_guard.layout.cmim_array`, checked by `tests/test_cmim_array.py`). In every
common-centroid array each group's centroid lies at the array's centre within 0.1 nm. In cmim_side4
the centroids of A and B lie 11.8 um left and right of the centre.

A linear capacitance gradient of 1 %/mm along the line through the two centroids would change the
ratio by the gradient times the distance between them. This is 0 for the common-centroid arrays and
0.0236 % for cmim_side4, about half of the ratio's random sigma below.

### 6.5 Mismatch

The kit's cap_cmim mismatch (capacitors_mod_mismatch.lib) scales each instance by its own
agauss(1, 0.01) over the square root of its area in um2, with no term for position. A 10 x 10 um unit
therefore has a sigma of 0.1 %, and the ratio of groups of nA and nB units has a sigma of
0.1 % sqrt(1/nA + 1/nB) by hand. Sampled mismatch cannot depend on placement, so the two 4 x 4 arrays
must give the same sigma, and no gradient is added to the models to make them differ.

The rows take 20 fixed-seed samples and hold the sigma of the ratio error between 0.027 and 0.076 %.
These are 0.53 and 1.52 times the hand figure of 0.05 %, the 99.8 % interval of a sigma from 20
samples. The table below gives the sampled sigmas from `signoff sim` on the same netlists, with the
rows' 20 seeds (which give the rows' values for the two 4 x 4 arrays) and with `--samples 300`.

| cell | hand | 20 samples | 300 samples |
|------|------|------------|-------------|
| cmim_cc2 | 0.100 % | 0.097 % | 0.101 % |
| cmim_cc4 | 0.050 % | 0.064 % | 0.052 % |
| cmim_cc6 | 0.035 % | 0.031 % | 0.038 % |
| cmim_side4 | 0.050 % | 0.048 % | 0.051 % |

The difference between cmim_cc4 and cmim_side4 at 20 samples is sampling error, and at 300 samples
the two read 0.052 and 0.051 %. The benefit of the common centroid is the gradient term of section 6.4,
which the kit does not model.

## 7. hv MOS arrays

### 7.1 Design

An hv MOS array is one nmosHV or pmosHV PCell of ng fingers of width w, with its source, drain and gate
joined by the library. The PCell draws one Activ strip, the gate fingers, and a 0.16 um Metal1 line over
every contact column. Source and drain columns alternate, and the first and the last are sources.

The straps are drawn for the current the array must carry. Every contact column gets a 0.29 um Metal1
line and a 0.45 um Metal2 line over its whole length, joined by one column of Via1. Metal3 bands cross
the fingers at a pitch of about 5 um (0.6 um apart), alternating source and drain from the bottom, and
Via2 joins each band to the columns of its own net only. Two Metal4 halves, the source on the left and
the drain on the right, join the bands of their net through arrays of Via3. A channel element is
therefore never more than one band pitch from a band of each of its nets.

A poly bar joins the finger ends above the Activ and is contacted to a Metal1 gate bar. The thick-gate
oxide is grown over the bar. An nMOS sits inside a closed p+ substrate ring, which is its bulk. A pMOS
sits in an n-well closed by an n+ ring, which is its bulk, with a p+ substrate ring 1 um outside the
well. The ring can be left out where a block draws its own around several devices.

### 7.2 Parameters and ports

The parameters of an array are listed below, with sizes in um.

| parameter | meaning |
|-----------|---------|
| device | sg13_hv_nmos or sg13_hv_pmos |
| fingers | gate fingers, 1 to 100 |
| w, l | each finger's width and the gate length (l at least 0.45 for the nMOS, 0.40 for the pMOS) |
| current | current in A that the source and drain straps must carry |
| ring | the bulk ring, on by default |

The ports are labelled in the top cell on the metals below.

| port | metal | net |
|------|-------|-----|
| D | Metal4 | drain half, right |
| S | Metal4 | source half, left |
| G | Metal1 | gate bar above the fingers |
| B | Metal1 | the ring (substrate for the nMOS, n-well for the pMOS) |
| SUB | Metal1 | pMOS only: the outer substrate ring |

The schematic holds one kit device of total width ng w with ng fingers, so LVS compares the drawn
fingers with that instance.

### 7.3 Strap resistance

The hand figure (`agave_guard/sizing/hand.py`) takes the sheet and via resistances of the kit's
typical ITF file (Metal1 0.110, Metal2 to Metal4 0.088 Ohm/sq, 9 Ohm a via). A column carries current
that enters evenly along its length and leaves into its own bands, one every two band pitches p, so it
adds r p^2 / (3 w), with r the resistance per um of the Metal1 and Metal2 lines in parallel. Its Via1
and Via2 are added in series. Each column carries the current of its one or two fingers, so the columns
add as the sum of the squares of their shares. A band collects its current evenly along the array and
hands it to its Metal4 half over half that length, which adds r L / 12. The Metal4 halves are taken as
joined over their area by the level above.

The layout refuses an array whose straps would drop more than 0.15 V at its current. The figures of
the gallery are listed below.

| cell | strap resistance | drop at the current |
|------|------------------|---------------------|
| hvn_f40w50 | 59.5 mOhm | 79.3 mV at 1.333 A |
| hvn_f4w5 | 3.52 Ohm | 35.2 mV at 10 mA |
| hvp_f8w10 | 0.937 Ohm | 9.4 mV at 10 mA |

Magic's resistance extraction ("rc") of hvn_f40w50 was compared with this figure once. The 40 finger
devices were replaced by equal current sources and the power in the wiring was read with ngspice, so
the figure is the same energy average as the hand one. Magic gives 0.233 Ohm. When every resistor of
more than 1 kOhm in its network is shorted, it gives 0.020 Ohm. Those resistors lie between each
finger's single terminal point and its 50 um source or drain diffusion, which the contact column in fact
taps every 0.34 um. Magic therefore charges the whole finger current through the diffusion from one
point, and its figure is about four times the hand one. The hand figure counts metal and vias only.
The gallery extracts its MOS cells with capacitance alone ("c"), and the strap drop enters the clamp
sizing by hand. The comparison was run by hand on a scratch extraction of commit 90a9831 and is not a
committed test. An HBM transient of the "rc" netlist took 25 s and read 4.61 V at ss_hot, against
0.19 s and 4.41 V for the "c" netlist.

### 7.4 Gallery and figures

The gallery holds the arrays below. Every figure in this section comes from `signoff run
signoff/primitives.toml` on commit 90a9831 (the CI run of that commit on a clean clone), which ends in
SIGNOFF PASS with DRC, LVS and extraction clean on all three cells.

| cell | device | fingers x w x l | bands | area (um2) |
|------|--------|-----------------|-------|------------|
| hvn_f40w50 | sg13_hv_nmos | 40 x 50 x 0.45 | 10 | 2030.3 |
| hvn_f4w5 | sg13_hv_nmos | 4 x 5 x 0.45 | 2 | 70.067 |
| hvp_f8w10 | sg13_hv_pmos | 8 x 10 x 0.40 | 2 | 261.73 |

hvn_f40w50 is the clamp-sized nMOS (2 mm). benches/hbm_mesd.sp zaps 2 kV into its drain with the gate on
the drain and the source and bulk grounded, and then forces the transient's peak current into a second
copy at DC. The row holds the drain voltage at the peak current within 2 % of that DC point. The
figures are listed below.

| corner | v_peak_v | i_peak_a | at the current peak | DC at that current | difference |
|--------|----------|----------|---------------------|--------------------|------------|
| tt | 3.748 V | 1.3200 A | 3.733 V | 3.736 V | -0.073 % |
| ss_hot | 4.409 V | 1.3194 A | 4.397 V | 4.398 V | -0.034 % |
| ff_cold | 3.283 V | 1.3204 A | 3.268 V | 3.272 V | -0.097 % |

The same bench's short-circuit copy reads 1.3223 A and 1.998 ns, held by two rows at tt.

## 8. Model limits

The antenna-diode models are fitted in reverse bias. Their series resistance (219 kOhm um2 for
dantenna, 173 kOhm um2 for dpantenna) sets the forward voltage above, and the kit states that the
dpantenna's bipolar action in forward bias is not modelled.

LVS merges parallel diodes into one device of the total area, so it cannot tell sixteen strips from one
strip of the same area. `tests/test_layout.py` counts the drawn strips instead.

The Metal1 edge term lies between 30 % below and 5 % above what Magic extracts for the plate alone on
the sizes probed (0.85 fF against 0.99 fF on the 5 x 5 um strip). The kit's coefficient is lower than the
extracted 48 to 52 aF/um, and the plate's drawn edge is not exactly the strip less the inset. On every
gallery cell the difference stays within 3.4 % of the whole capacitance.

The hv MOS model card states a valid width of 0.30 to 10 um. The clamp-sized nMOS has 50 um fingers,
so its figures extrapolate the card in width. The PSP card has no snapback or breakdown, so an HBM
figure of the nMOS is channel conduction alone, and it lies above the card's VDS_MAX of 3.0 V.

## 9. Layout

The pictures below are rendered by `make figures` from the built GDS.

![dpant_w20](dpant_w20.png)

![rppd_x4](rppd_x4.png)

![hvn_f4w5](hvn_f4w5.png)

![cmim_cc4](cmim_cc4.png)
