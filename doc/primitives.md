# Primitives gallery

## 1. Design

The primitives of the input protection cell are antenna-diode strips inside tap rings and rppd resistor
strings. The devices are the kit's SG13_dev PCells (dantenna, dpantenna, rppd). The rings, the Metal1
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

## 6. Model limits

The antenna-diode models are fitted in reverse bias. Their series resistance (219 kOhm um2 for
dantenna, 173 kOhm um2 for dpantenna) sets the forward voltage above, and the kit states that the
dpantenna's bipolar action in forward bias is not modelled.

LVS merges parallel diodes into one device of the total area, so it cannot tell sixteen strips from one
strip of the same area. `tests/test_layout.py` counts the drawn strips instead.

The Metal1 edge term lies between 30 % below and 5 % above what Magic extracts for the plate alone on
the sizes probed (0.85 fF against 0.99 fF on the 5 x 5 um strip). The kit's coefficient is lower than the
extracted 48 to 52 aF/um, and the plate's drawn edge is not exactly the strip less the inset. On every
gallery cell the difference stays within 3.4 % of the whole capacitance.

## 7. Layout

The pictures below are rendered by `make figures` from the built GDS.

![dpant_w20](dpant_w20.png)

![rppd_x4](rppd_x4.png)
