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
| fingers | gate fingers, 1 to 200 |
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

![esd_vdd4_x1](esd_vdd4_x1.png)

## 10. ESD diode arrays

### 10.1 Design

An ESD array places count instances of the kit's SG13_dev esd PCell (diodevdd_4kv, diodevdd_2kv,
diodevss_4kv or diodevss_2kv) in a row or a column inside one closed p+ substrate ring, 0.5 um wide and
1 um clear of everything drawn (`agave_guard/layout/esd_diodes.py`). Each PCell brings its PAD terminal
out as a Metal2 comb on the left and its second HBM terminal (VDD on a diodevdd, VSS on a diodevss) as a
Metal2 comb on the right. Over each comb's pin a sheet is drawn on Metal3, Metal4 and Metal5, and Via2
joins the comb to its own sheet. Via3 and Via4 fill the sheets, and TopVia1 joins them to the port's
TopMetal1.

A sheet stops where the other net's comb begins. Over the device's interior it would lie on both combs
and add PAD to rail capacitance, which the pad budget counts in full. A first version split the interior
between the two sheets and read 54.7 fF of metal on PAD in esd_vdd4_x1 (own extraction of that
uncommitted layout), against 40.4 fF now. To hold the
strap drop, the sheets reach outwards beyond the pins in 0.5 um steps (5 um on a single instance, none
in a column or row of several).

On a single instance and in a column, the TopMetal1 ports lie over the sheets and run the column's
length. In a row of several, PAD is a TopMetal1 band over the lower half of the row and the other net a
band over the upper half, each joined by TopVia1 to its own sheets only. The outer ring of a diodevdd is
p+ on the substrate and is joined by Metal1 to the substrate ring at the bottom and top of the array.
The outer ring of a diodevss is n+ in an n-well, and a Metal2 and Metal3 strip over its top edge carries
VDD. The VSS sheets of a diodevss reach the substrate ring through Via2 and Via1.

### 10.2 Parameters and ports

An array is an `EsdArray` in `agave_guard/sizing/primitives.py`. Its parameters are listed below.

| parameter | meaning |
|-----------|---------|
| device | diodevdd_4kv, diodevdd_2kv, diodevss_4kv or diodevss_2kv |
| count | instances, repeated in the schematic (never m=) |
| axis | x for a row, y for a column |
| nets | the net on each terminal role, for example PAD to X for a backing diode |
| current_a | the HBM current the straps carry (1.333 A) |

The ports are labelled in the top cell on the metals below, in the kit's order VDD, PAD, VSS.

| role | diodevdd | diodevss |
|------|----------|----------|
| PAD | TopMetal1, left sheet or lower band | TopMetal1, left sheet or lower band |
| VDD | TopMetal1, right sheet or upper band | Metal3 strip over the top ring edge |
| VSS | Metal1, left side of the substrate ring | TopMetal1, right sheet or upper band |

### 10.3 Strap resistance

The hand figure (`hand.esd_strap_resistance`) gives the resistance from each HBM port's TopMetal1 to its
Metal2 comb. Each via level is a bank in parallel between sheets taken as equipotential, at the kit's
typical ITF values (9 Ohm for Via2 to Via4, 2.2 Ohm for TopVia1) and with the via counts that the layout
draws. In a row of several, the part of each sheet outside its own band adds r a^2 / (3 w h), with r
the three sheets in parallel. The layout refuses an array whose drop at its current exceeds 0.05 V on a
port, because four array ports lie on the PD path and 0.5 V is kept for all of its wiring.

The extracted resistance (section 11) runs from the device's contacts, so it also holds the PCell's own
Metal1 fingers, Via1 and Metal2 combs, and it is 1.7 to 5.5 times the hand figure. The kit's series
resistance of the ESD diodes (rs over area) may already hold part of that metal, so the extracted figure
is the conservative one. A route that meets a band of esd_vss4_x8 at one end only adds about 52.5 mOhm
of TopMetal1, so the route above must run along the band.

### 10.4 Gallery and figures

The gallery holds the arrays below. The hand strap resistance and the worst drop at 1.333 A are those of
section 10.3, and the extracted figure is the sum of both HBM nets from the own netlist.

| cell | device and count | area (um2) | PAD (hand) | other (hand) | worst drop | extracted, both nets |
|------|------------------|------------|------------|--------------|------------|----------------------|
| esd_vdd4_x1 | diodevdd_4kv x 1 | 1248.0 | 36.9 mOhm | 36.2 mOhm | 49.1 mV | 0.258 Ohm |
| esd_vdd4_x2 | diodevdd_4kv x 2, column | 1644.7 | 28.4 mOhm | 27.7 mOhm | 37.8 mV | 0.147 Ohm |
| esd_vss4_x8 | diodevss_4kv x 8, row | 6021.2 | 11.4 mOhm | 10.9 mOhm | 15.3 mV | 0.045 Ohm |
| esd_vdd2_x1 | diodevdd_2kv x 1 | 1057.0 | 36.9 mOhm | 36.2 mOhm | 49.1 mV | 0.323 Ohm |
| esd_vss4_x1 | diodevss_4kv x 1 | 1286.8 | 36.3 mOhm | 35.8 mOhm | 48.4 mV | 0.257 Ohm |

benches/prim_esd.sp reads each array's capacitance at PAD (Im(Y)/omega at 0 V and 1 MHz, VDD and VSS at
AC ground) and its voltage at 1.333 A forward (PAD into VDD on a diodevdd, VSS out of PAD on a
diodevss). `agave_guard/analysis/esd_figures.py` gives the hand figures from the kit's sg13g2_esd.lib and
from the netlist that was simulated: the capacitance is cj0 times DEV_A times count plus the metal
capacitance on PAD's nodes, and the voltage is the card's junction and series voltage at the current a
device carries plus the current times the extracted path resistance of both nets. ngspice divides the
ideal diode current by 1 + sqrt(I / (ikf A)), and the hand figure inverts that. Two rows a cell hold
each error within 5 % at tt. `tests/test_esd_figures.py` compares the card figures with a direct ngspice
run of the kit's subcircuits (within 0.1 % on all four devices, for one and three in parallel).

The figures below come from `signoff run signoff/primitives.toml` on commit a7402db, in the CI run of
that commit on a clean clone, which ends in SIGNOFF PASS with DRC, LVS and extraction clean on all 25
cells. The row of esd_vss4_x1, the N-side pad diode's stand-in for the pad cell's metal budget
(doc/study_pad.md), comes from the run of the commit that added it, with 26 cells clean.

| cell | capacitance | by hand | voltage at 1.333 A | by hand |
|------|-------------|---------|--------------------|---------|
| esd_vdd4_x1 | 101.45 fF | 101.45 fF | 6.921 V | 6.921 V |
| esd_vdd4_x2 | 194.97 fF | 194.97 fF | 3.988 V | 3.988 V |
| esd_vss4_x8 | 927.07 fF | 927.07 fF | 1.555 V | 1.555 V |
| esd_vdd2_x1 | 61.61 fF | 61.61 fF | 12.553 V | 12.553 V |
| esd_vss4_x1 | 104.15 fF | 104.15 fF | 5.278 V | 5.278 V |

The errors are under 0.001 %, because the hand figure uses the same card and the same extracted elements
as the simulation. The rows therefore hold the count, the device, the extracted PAD metal and the path
resistance of the simulated netlist, and a lost instance or a dropped capacitor moves them by far more
than 5 %. Note that a single diodevdd_2kv takes 12.6 V at 1.333 A, so it suits only a backing position.

## 11. Own extraction

### 11.1 Method

Magic does not extract the kit's ESD diodes, so the cells that hold them are signed off on the project's
own netlist (`python -m agave_guard.extract CELL`, run by `make extract`, written to
build/extract/CELL.spice and named by `extracted` in signoff/primitives.toml). Its parts are listed below.

| part | source |
|------|--------|
| devices | the kit's KLayout LVS deck (run_lvs.py) in extraction-only mode, each device matched to its Recog.esd outline |
| nets | klayout.db connectivity of diffusion, poly, Cont, Metal1 to TopMetal2 and every via, named by the port labels |
| capacitance | area, overlap, perimeter fringe, sidewall and side-overlap rules of the kit's ihp-sg13g2-extract.tech, read at run time |
| resistance | a mesh of every HBM net on 0.25 um cells, reduced to its port and device terminals |

Junctions (diffusion to well or substrate, well to substrate) belong to the device models and are not
counted. The resistance mesh (`agave_guard/extract/resistance.py`) rasterises each layer at 0.05 um,
links the metal pieces of neighbouring cells by their shared edge, adds each via by its covered area at
the ITF's typical resistance, and reduces the sparse conductance matrix onto the terminals with an LU
factorisation. A device terminal is the set of its contacts, taken as one node. Each net's capacitance
is lumped at its port node. The netlist holds the devices as kit subcircuit calls in the order VDD,
PAD, VSS, one node for each device terminal, and the resistors between them and the port.

A single Metal2 strap of 10 x 100 um reads 0.8778 Ohm against 0.8791 Ohm by squares and the ITF's
0.088 Ohm/sq, and via arrays of 1, 4 and 9 vias read R_via / n within 0.5 %
(`tests/test_extract_resistance.py`). Design-review finding 21 gives 1.03 Ohm for the same strap, which
is Magic's high corner (0.103 Ohm/sq), not the typical ITF value.

### 11.2 Comparison with Magic

Magic, run with the kit's tech file on the same GDS, extracts the cells' metal. The own figures are held
against it net by net within 10 % in `tests/test_extract.py`. The table gives the figures of the final
layout, from `python -m agave_guard.extract CELL --compare` (own and Magic, in fF).

| cell | PAD total | PAD to substrate | PAD to VDD | VDD total | VDD to substrate |
|------|-----------|------------------|------------|-----------|------------------|
| esd_vdd4_x1 | 40.44 / 39.15 | 18.33 / 17.08 | 22.11 / 22.07 | 47.35 / 41.75 | 25.24 / 19.69 |
| esd_vdd4_x2 | 72.95 / 70.38 | 28.19 / 25.71 | 44.76 / 44.67 | 87.07 / 76.65 | 42.31 / 31.98 |
| esd_vss4_x8 | 399.55 / 391.09 | 365.67 / 357.23 | 33.88 / 33.86 | 173.67 / 172.23 | 139.79 / 138.37 |
| esd_vdd2_x1 | 31.11 / 30.29 | 16.10 / 15.29 | 15.01 / 15.00 | 37.65 / 32.99 | 22.64 / 17.99 |
| esd_vss4_x1 | 38.21 / 36.98 | 34.22 / 33.00 | 3.98 / 3.98 | 21.43 / 21.25 | 17.45 / 17.27 |

PAD agrees within 10 % on every cell and every coupling. The VSS net is the substrate in these cells,
so PAD to VSS is PAD to substrate. The largest net of rppd_x4, which Magic extracts whole, agrees within
0.1 %. The VDD to substrate figure of the three diodevdd cells reads 26 to 32 % over Magic's, and it
stays in the tests as a listed miss. Under a diodevdd's VDD metal lie VDD's own NWell and Activ, and
where VDD metal already shields them Magic takes their share of the edge fringe off VDD a second time.
The own extraction takes it off once. With Magic's accounting switched on
(`capacitance.extract(..., double_shield=True)`) the bare PCell agrees within 1 % on every net. The own
figure is the higher one, which is the safe side for the pad rows.

The row arrangement of esd_vss4_x8 carries 400 fF of metal on PAD, where eight bare PCells hold about
170 fF by Magic, because each TopMetal1 band crosses the other net's sheets. A pad-side array is therefore drawn as a
column, and the row suits a backing position behind a resistor.

### 11.3 Known limits

Magic 8.3.629 makes the fringe from a lower edge up to the metal above it about 1600 times too large
after `extract no all` followed by `extract do capacitance` and `extract do coupling`. The runner keeps
Magic's default options and only adds `extract no resistance`. The mesh bridges a gap of under 0.1 um,
which no metal space rule allows, and a case of 0.06 um stays in the tests as a listed miss. The own
capacitance has no corner fringe and uses the low-voltage diffusion coefficients, which differ from the
high-voltage ones by under 1 %. The writer handles the ESD diodes and the poly resistors, and it refuses
a cell that holds any other device.
