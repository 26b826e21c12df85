=========================
agave-guard design review
=========================

1. Scope
========

The table in section 2 holds one row for each finding of the first review of the plan. Each row gives
the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A
row whose part is not built yet says so and names the part. Section 3 holds the cases of the second
review. Severity is high where a signed-off block could fail its specification unseen, medium where a
figure or a check would read wrong, and low where only the schedule is at risk.

2. First review
===============

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The antenna-diode models carry a series resistance fitted in reverse bias, so Im(Y11)/omega at
       1 GHz reads about half of the junction capacitance and an oversized pad diode passes 300 fF.
     - high
     - A locked row holds the pad capacitance at 1 MHz too, and sizing gives the junction figure by hand.
       The gallery already compares every strip at 1 MHz with cj0 A + cjsw P plus its Metal1 edge by hand.
     - Gallery: the cap rows of signoff/primitives.toml. The pad rows are not built yet (part
       pad_guard). The admittance study runs the thesis's strips on ideal capacitors and on the kit's
       models, where omega Rs Cj is 8 to 22 at 10 to 20 GHz and a 60 um dual diode reads 2.6 fF at
       10 GHz against 207.7 fF at 1 MHz (doc/study_admittance.md, section 3.2).
   * - 2
     - A switch that ramps its conductance to 1 S gives a 12 ps current edge, which hides a late gate
       and reads 5.3 V where a 2 ns edge gives 7.8 V.
     - high
     - The HBM source ramps to 1/1.5 kOhm over 2.5 ns and every HBM deck prints the short-circuit rise,
       held by a locked row.
     - benches/lib/hbm_source.sp. tests/test_hbm_source.py holds the short-circuit peak and rise
       within 0.5 % and 0.05 % of the hand figures, and a copy patched into the fixed on-resistance
       switch reads a 0.012 ns rise (doc/clamp_sizing.md, section 3). The gallery's hbm_mesd rows hold the
       short-circuit copy at tt in the CI run of commit 90a9831. The locked rows of rail_clamp and
       io_guard are not built yet (parts rail_clamp and io_guard).
   * - 3
     - The pad-peak rows cannot pass on antenna diodes, because inside 300 fF a pad diode keeps at least
       690 Ohm of series resistance.
     - high
     - The rows stay printed with the best figure and three attempts, the third on the kit's ESD diodes.
     - The gallery run of commit 3a1960b prints the 60 x 1.9 um dpantenna at 1782.5 V for 1.33 A, checked by hand in
       tests/test_forward.py. Two recorded attempts of io_guard on antenna strips, at the thesis's
       60 x 1.9 um and as minimum-width strips inside 300 fF, read 697.6 V to 728.0 V over the four modes
       under `make study` (doc/study_pad.md, section 4), and their rows stay pending under each variant.
       The chosen version is on the kit's ESD diodes (row R2.3).
   * - 4
     - Three planted faults have nothing to flip, because their rows fail already or the chosen trigger
       has no capacitor.
     - medium
     - Each fault names the item it must flip and the condition for a catch. A fault that cannot flip
       yet is written as a case and listed in signoff/pending.
     - The chosen trigger, rc_hold, has a detector capacitor that sets its onset. A patched copy with it
       ten times larger reads 76.6 % droop at ff_hot, so the fault flips its row at schematic level
       (doc/study_triggers.md, section 5). The quarter-width pad fault is a [[fault]] on io_guard that
       flips pad_peak_ps/schematic (row 25). The deleted-ring fault is a [[fault]] on pad_guard
       (tests/cases/faults/no_ring.patch deletes D_N1's substrate ring), caught by the ring check
       (`make rings`, agave_guard/checks/rings.py), which reports the five D_N1 diodes outside a closed
       ring; tests/test_rings.py holds the check's own cases. The rail_clamp faults are [[fault]]
       entries of signoff/rail_clamp.toml on the extracted layout: trigger_cap_x10 flips
       droop_fast_power_on (76.5 % at ff_hot), and mesd_half does not flip rail_peak_hbm (4.38 V at
       ss_hot), so it stands in signoff/pending with that figure (doc/rail_clamp.md, section 7).
   * - 5
     - The half-width clamp fault fails the rail peak only while MESD stays under about 2.1 mm.
     - medium
     - sizing prints the minimum width and the half-width figure. A fault that the chosen width does
       not catch is listed, and the clamp is not shrunk for it.
     - agave_guard/sizing/clamp.py, run by `make sizing` in CI. On commit 90a9831 the smallest width is
       1.1 mm (6.47 V at ss_hot), and the 2 mm gallery width reads 4.41 V with its half width at 6.80 V,
       so the fault is caught at 2 mm and not above about 2.2 mm (doc/clamp_sizing.md, section 2).
       The chosen 4450 um is sized for the pad budget. Its half-width entry (mesd_half on rail_clamp)
       reads 4.38 V at ss_hot on the extracted layout, is listed as rail_clamp:faults:mesd_half, and
       the same patch is a second entry on io_guard that flips pad_peak_ps/schematic.
   * - 6
     - No diode string fits between the leakage at 125 C and the onset at -40 C at thesis sizes.
     - high
     - sizing computes the window before any bench, and the selection rule falls back to the trigger
       that misses the fewest rows by the least.
     - agave_guard/sizing/triggers.py (`make sizing` in CI) runs strings of 1 to 10 stages of pnpMPA and
       of hv MOS diodes. The fewest stages inside the 0.536 uA share, five nMOS diodes of 5 / 1 um, turn
       on at 8.66 V at -40 C, 6.07 V over the clamp bound, so the window is empty. The rule's fallback is
       `choose` in agave_guard/analysis/triggers.py, held by tests/test_clamp_triggers.py. It was not
       needed, since rc_hold meets every binding row (doc/study_triggers.md, sections 2 and 4).
   * - 7
     - A positive-feedback trigger that latches on a powered rail passes every other bench.
     - high
     - A locked release row holds the clamp current 10 us after a zap on a powered rail, and the
       leakage bench settles from both trigger states.
     - benches/release.sp and benches/leak_clamp.sp run every candidate in signoff/clamp_triggers.toml.
       The positive feedback with its five-diode string lets go (0.500 uA at 10 us at ff_hot), and so do
       the other four. A prototype of rc_hold with a stronger last stage oscillated after the powered
       zap (55 mA at 10 us), which the release row would have caught (doc/study_triggers.md, section 1.1).
   * - 8
     - Pad currents at PAD = 0 V and 3.6 V have opposite signs, and ngspice does not scale the dantenna
       reverse current with area, so 17 instances exceed 50 nA.
     - medium
     - The figure is the larger magnitude, and sizing budgets at most 16 dantenna instances on PAD.
     - Not built yet (bench leak_pad, part pad_guard).
   * - 9
     - With 100 fF on every diode a swapped pad and backing diode changes nothing, so the equation check
       cannot see it.
     - medium
     - The three-way comparison also runs with unequal capacitances in both orders.
     - agave_guard/analysis/admittance.py (`make study` in CI) runs equations (2.2) and (2.3) as closed
       forms, through lcapy and through ngspice .ac on ideal elements at 10, 14 and 20 GHz over R from 0
       to 1 kOhm with 100 fF a diode and with 100 and 300 fF in both orders. The three ways agree within
       1e-10 % at 180 points, and the swapped network reads 82.80 fF against 75.87 fF at 14 GHz and
       150 Ohm. tests/test_admittance.py holds the finding's figures, the limits R = 0 and R to infinity
       in both orders, and a deck built with swapped diodes, which fails the comparison
       (doc/study_admittance.md, section 2).
   * - 10
     - The first corner plan paired ss with wcs and ff with bcs, so neither the longest RC at fast MOS
       nor the shortest RC at slow MOS was run.
     - high
     - The locked corners cross MOS and passive corners. The full sweep runs outside CI.
     - The locked limits files carry the crossed corners. The sweep is not built yet (part
       corner_sweep).
   * - 11
     - The first corner plan implied 105 HBM transients of about 40 s each, beyond 60 minutes of CI on
       2 cores.
     - low
     - CI runs five corners, MESD is drawn with wide fingers, and the plan carries a run count.
     - MESD is drawn as 40 fingers of 50 um (gallery cell hvn_f40w50). One HBM transient of it as
       extracted with capacitance took 0.19 s at ss_hot, and 25 s on Magic's "rc" netlist
       (doc/clamp_sizing.md, section 4). The .ci/run of commit 90a9831 took 86 s from a clean clone with
       an empty HOME, held to two cores with taskset, with three HBM runs in it. The blocks are not built
       yet (part rail_clamp).
   * - 12
     - ihp-hdl21 maps no antenna diode and its diode parameters are area and pj, which the kit's
       subcircuits ignore, so ngspice simulates the default 0.78 x 0.78 um diode.
     - high
     - The generators declare dantenna, dpantenna and rppd as external modules with w and l, each given
       with its prefix.
     - tests/test_netlists.py checks every netlisted size against sizing and refuses a bare number.
       The gallery's cap rows and tests/test_gallery_figures.py catch a diode at its default size.

3. Second review
================

The second review worked four cases from the plan and the specification without simulation. Cases 2, 3
and 4 were then probed on the kit's device models, as doc/review2_probes.md reports (decks in
benches/probes/). None of the four parts is built yet, so each rule stands in the reason of the part's
row in signoff/pending, where it is kept until the part is built and the case becomes a row of the
project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The full sweep ran only each block's shortest bench at every crossing, so the rail peak, droop
       and release rows would never see the sf and fs skews, where an RC inverter's threshold moves most.
     - high
     - Every bench that feeds a binding row runs once at every crossing outside CI, and each failing
       crossing becomes a corner.
     - `make skewed`, once outside CI, runs the power-on and leakage benches of every trigger at sf and
       fs, passives at bcs and wcs, -40 and 125 C and 3.6 V. rc_hold reads at most 0.90 % droop and
       0.268 uA, and the RC inverter 75.6 % (doc/study_triggers.md, section 7). The rail peak and release
       at the skewed corners, and the full sweep, are not built yet (part corner_sweep).
   * - R2.2
     - A p+ in n-well string diode is a vertical PNP with its collector on VSS, so the string leaks far
       more than a two-terminal diode model shows.
     - high
     - The string is simulated with each diode as the kit's pnpMPA, collector on VSS, or it is made of
       MOS diodes.
     - Probe: seven 10 x 10 um stages draw 300 uA at 3.6 V and 125 C as pnpMPA against 2.5 uA as
       dpantenna, while four hv nMOS diodes of 1/2 um draw 0.43 uA and reach 8 uA at 6.08 V at -40 C.
       agave_guard/sizing/triggers.py runs strings of pnpMPA with the collector on VSS: no count up to
       ten stays under 0.536 uA (at least 253 uA), so the level triggers take nMOS diodes
       (doc/study_triggers.md, section 2).
   * - R2.3
     - The pad cell is laid out on antenna diodes that cannot meet the 10 V pad peak at any size, and the
       kit's ESD diodes, which come near, are tried last.
     - high
     - The ESD-diode version is sized at schematic level against the pad peak, capacitance and leakage
       rows, with the MESD width, before any pad_guard layout.
     - Probe: diodevdd_4kv and diodevss_4kv take 6.58 V and 4.94 V at 1.333 A with 61 fF and 66 fF,
       where antenna strips near 300 fF take 548 V or more. agave_guard/analysis/pad_budget.py chose the
       ESD-diode version at schematic level (doc/study_pad.md, section 2), and its schematic meets every binding
       pad row at the five locked corners in signoff/pad_guard.toml and signoff/io_guard.toml, run in CI.
       The pad_guard layout is not built yet (its rows stay pending).
   * - R2.4
     - The plan prefers a trigger with a capacitor and caps MESD near 2.1 mm so that planted faults are
       caught, which can select a leakier trigger and forbids the width that buys pad-peak margin.
     - medium
     - Trigger and width are chosen from the specification rows alone, and a planted fault that the
       chosen design does not catch is listed in signoff/pending with its reason.
     - Probe: at ss and 125 C MESD holds 1.333 A at 4.33 V with 2 mm and 3.38 V with 3 mm, and at 3 mm the
       half width holds 5.27 V, so the fault cannot flip. The trigger was chosen by the rule of
       doc/study_triggers.md, section 4, from the rows alone. On rc_hold at 4450 um the half-width copy
       reads 4.20 V at ss_hot and does not flip rail_peak_hbm, and brief:fault_clamp_half lists it.

The probes also disagree with the first review in two places. Finding 6 gives 3.9 uA for six 10 x 10 um
dpantenna at 3.6 V and 125 C, and the probe reads 12.9 uA at tt. Finding 6 also says that the kit does not
model the parasitic PNP, while the kit ships it as pnpMPA. The trigger sizing must settle both before it
relies on either figure.

4. Third review
===============

The third review added findings 17 to 21 on the pad cell's budget. Rows 17, 18 and 20 were covered at
schematic level when the pad cell's devices and the clamp bound were chosen (doc/study_pad.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The pad capacitance left out the ESD cells' metal and the pad above VDD, so two 4kv cells a side
       read 266 fF on junctions and 355 fF with metal at ss_hot with the pad at 3.3 V.
     - high
     - The front is chosen on the junction sweep at every corner plus the gallery ESD cells' extracted
       PAD metal and a route estimate. The front is one 4kv and one 2kv on the P side and one isolated
       4kv on the N side.
     - agave_guard/analysis/pad_budget.py (`make sizing` in CI) gives a budget of 298.5 fF at ss_hot, pad
       3.3 V, and a run with the extracted gallery cells in front reads 289.9 fF against the 289.9 fF sum
       (tests/test_pad_sizing.py). The probe's front reads 431.9 fF by the same budget. The margin is
       1.5 fF, so the pad_guard layout must keep its front metal at or under the gallery cells'. The
       layout's own extraction reads 111.9 fF on PAD against the 119.8 fF the junctions leave
       (`make sizing`, agave_guard/analysis/pad_layout.py), and signoff's pad_y on the extracted netlist
       reads 292.0 fF at 1 MHz and 252.0 fF at 1 GHz at ss_hot, pad 3.3 V, in the run of commit b3462be
       (doc/pad_guard.md, section 5).
   * - 18
     - The clamp was chosen against 6.5 V, while PS leaves it about 4.5 V, so a trigger whose onset lies
       between 4.5 and 6.5 V passes rail_clamp and fails io_guard.
     - high
     - sizing derives the clamp bound from the PS and ND diode sums at ss and both temperatures with
       0.5 V kept for wiring, and sizes MESD against it with its leakage.
     - agave_guard/analysis/pad_budget.py: the bound is 2.594 V at -40 C and 2.808 V at 125 C, met by
       4450 um of MESD (0.464 uA at ff_hot). The io_guard schematic reads PS 9.453 V with the gate at the drain, and
       10.185 V and 11.006 V with the gate held 0.88 V and 1.82 V under it (agave_guard/analysis/clamp_bound.py,
       doc/study_pad.md, section 5). agave_guard/analysis/triggers.py runs PS and ND with each trigger
       at the five corners, and the choice takes them as binding rows. rc_hold reads PS 9.55 V and ND
       9.48 V at ss_hot with its gate 0.10 V under the rail, and the level triggers 13.2 to 15.0 V
       (doc/study_triggers.md, section 3).
   * - 19
     - signoff's pex asks the project's own netlist for at least half of Magic's wiring capacitance, and
       PAD holds a small share of it, so a netlist without any PAD capacitance passes.
     - high
     - The own extraction (agave_guard/extract) is held against Magic net by net, PAD and every other
       port with their couplings, within 10 %.
     - tests/test_extract.py: PAD agrees on the four ESD arrays and the bare diodevdd_4kv PCell, and a
       netlist with its PAD capacitance removed fails the comparison. A scratch signoff run confirmed the
       finding: a netlist with no PAD capacitance and 18 fF in all passed pex on the bare PCell, where
       Magic finds 33.95 fF. The VDD to substrate figure of the diodevdd cells reads 26 to 32 % over
       Magic's and is a listed miss (doc/primitives.md, section 11.2). pad_guard is held the same way with
       PAD one-sided (row 24): tests/test_pad_extract.py compares PAD, X and Y with their couplings, and
       lists X and VDD to the substrate (+20.8 % and +12.7 %) as strict xfails (doc/pad_guard.md,
       section 6.1).
   * - 20
     - No D_N2 option was both LVS-clean and simulated on kit models.
     - high
     - A diodevss_4kv over nBuLay is extracted by the kit's deck as idiodevss_4kv, and
       benches/lib/idiodevss.lib models it from the kit's diodevss junction and isolbox cards.
     - One signoff DRC and LVS run of the probe (agave_guard/layout/esd_isolated.py, `make dn2`) in a
       scratch configuration was clean and matched, with the pin order checked by a swapped copy that
       failed (doc/study_pad.md, section 3). tests/test_idiodevss.py holds the model's forward voltage
       and capacitance to the plain diodevss_4kv within 1 %. The probe is not in CI.
   * - 21
     - The pad peak could be signed off on a netlist without wiring resistance, where one 10 by 100 um
       Metal2 strap takes the whole PS margin.
     - high
     - The own extraction writes the resistance of every HBM net from each device's contacts to its
       port, from a mesh of the layout at the ITF's typical values, and the ESD arrays join their
       terminals on stacked metal with a hand strap limit of 0.05 V a port at 1.333 A.
     - tests/test_extract_resistance.py holds the mesh against squares and via counts by hand. The
       gallery's vf rows hold each array's voltage at 1.333 A with the extracted resistance in it. The
       typical ITF sheet gives 0.88 Ohm for the finding's strap, and its 1.03 Ohm is Magic's high
       corner. The extracted path of one diodevdd_4kv array is 0.258 Ohm, most of it in the PCell's own
       metal, so the pad budget must take it. pad_guard signs off on its own extracted netlist with that
       resistance in it, and `make study` runs io_guard's pad modes on it (row 26): PS 9.965 V and ND
       9.986 V at ss_hot with MESD's gate at its drain (doc/pad_guard.md, section 7).

5. Review of the rail clamp triggers
====================================

The change that added the reverse diode D_REV to the rail clamp and chose rc_hold went to one helper
session that had only the specification and the change. It ran the project's benches and its own decks
on copies of the clamp at the locked corners and at 45 to 90 crossings of the plan's ranges. The rows
below give what it found, and doc/study_triggers.md, section 6, the figures after the fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A one-shot of 0.9 us let MESD go while the HBM source still held charge, so the rail climbed to
       8.31 V at fs, -40 C, bcs, and the 1 us HBM window hid the late peak at the locked ff_cold.
     - high
     - The hold is 1.8 us, and hbm_rail and hbm_rail_fast run 3 us.
     - signoff/clamp_triggers.toml in CI: rc_hold reads at most 3.32 V (ss_hot). The helper's 45
       unpowered crossings of the 1.8 us hold read at most 3.29 V. The crossings outside the locked five
       are not in CI (part corner_sweep).
   * - T2
     - On a rail powered through 50 Ohm the one-shot fired late, and PS read 10.7 V at tt.
     - medium
     - The set inverter is 32 um and MNF 100 um. Through 3 Ohm the supply slows the rail's rise, the
       one-shot fires after the pad's peak, and PS reads about 12.2 V. The locked PS row is unpowered.
     - tests/test_clamp_triggers.py holds PS through 50 Ohm under 10 V (9.84 V at tt), and lists the
       3 Ohm case as a strict xfail.
   * - T3
     - A second zap 300 ns into the hold coupled the hold node up, MN1 overcame MPH and the gate fell,
       so the second zap read 7.30 V at tt.
     - medium
     - MN1H, gated by the hold node, sits under MN1.
     - tests/test_clamp_triggers.py: a second zap at 300 ns (ss_hot) and at 1.3 us (ff_cold) reads 3.10 V
       and 2.20 V.
   * - T4
     - A zap on a powered rail holds the supply near 1 V for up to about 2 us.
     - low
     - None. It follows from a hold that outlasts the HBM source, and it is stated in the study for the
       datasheet.
     - The release row at the five locked corners (0.537 uA at most). The helper found no relaxation
       oscillation at 3 to 50 Ohm on the earlier versions.
   * - T5
     - The leakage bench's started-high state sets only the gate, so it never starts the one-shot.
     - low
     - None. The hold node recharges through RH whatever the output does, so rc_hold has no second
       stable state.
     - The release row, which starts the one-shot on a powered rail and reads it off 10 us later.
   * - T6
     - A power-on edge of 10 ns couples the gate up through CC and MESD's gate-drain capacitance, 24.6 %
       droop at ff, 125 C, wcs (26 % at the locked ff_hot), where the row's edge is 25 ns.
     - low
     - None. The detector does not fire there, and CC is what holds the unpowered rail peak down.
     - tests/test_clamp_triggers.py lists the 10 ns case as a strict xfail.

6. Review of the layout plan
============================

The plan's revision after the pad study went to one reader, whose findings 22 to 26 are the rows below.
They were fixed in the plan before the pad_guard layout was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A trigger that turns MESD on only above an onset over 3.6 V cannot pass PS or ND under the 2.6 V
       clamp bound: PS is then at least 10.51 V and ND 10.41 V at ss_cold, at any MESD width.
     - high
     - Only an RC-timed or latched trigger can pass. The diode trigger and the double detector are
       benched for the comparison, and rc_hold, an RC detector with a hold, is a candidate.
     - agave_guard/analysis/triggers.py (`make study` in CI) runs io_guard's PS and ND with each trigger
       driving MESD at the five corners, ss_cold among them. In the CI run of commit 368d4b8 the level
       triggers read PS 14.62 V and ND 14.54 V (diode_trigger) and 14.95 V and 14.86 V
       (double_detector), both at ss_cold, and 13.27 V and 13.21 V (positive_feedback, ss_hot). rc_hold
       reads at most 9.55 V and 9.48 V (ss_hot), and was chosen (doc/study_triggers.md, section 3).
   * - 23
     - The budget's pad route (10 x 60 um of TopMetal1, 8.6 fF) does not reach three front cells in a
       column, whose PAD pins span 95.7 um, and the 1 MHz row then reads 303.2 fF.
     - high
     - sizing/ sizes the PAD bus from the floorplan. PAD runs on TopMetal2 over the fronts' own pins, and
       each front array is sized for its share of the current, so its PAD sheet is about half the gallery
       cell's.
     - agave_guard/sizing/pad_floor.py and agave_guard/analysis/pad_layout.py (`make sizing`): the bus
       covers 1296 um2 (9.9 fF by hand), no VDD or VSS metal from Metal2 up lies under it, and the
       extracted PAD metal is 111.9 fF of the 119.8 fF left. signoff's pad_y reads 292.0 fF at 1 MHz
       (doc/pad_guard.md, sections 4.3 and 5). tests/test_pad_layout.py holds the TopMetal2 spacing and
       the strap limits.
   * - 24
     - A 10 % extraction match allows 11.8 fF of PAD metal, eight times the capacitance margin.
     - high
     - PAD is held one-sided: the own figure must be at least Magic's, and PAD is never a listed miss.
     - `compare(..., at_least=("PAD",))` in agave_guard/extract/compare.py. tests/test_pad_extract.py
       passes pad_guard's PAD at +2.2 % (total) and +7.9 % (substrate) and fails a copy with PAD 5 %
       low. tests/test_extract_isolated.py holds the rule just past each bound in both orders.
       tests/test_io_guard_extract.py holds io_guard's PAD the same way on its own extraction and fails
       its 5 %-low copy (doc/io_guard.md, section 6.1).
   * - 25
     - A size fault remade by the netlists alone leaves the GDS and the own extraction unchanged, so the
       row reads the unchanged figure or pex fails on the mismatch.
     - medium
     - Each size fault's build remakes whatever its row is simulated on.
     - The quarter-width pad fault is a [[fault]] on io_guard (signoff/io_guard.toml), whose rows run on
       its schematic: its patch (tests/cases/faults/pad_quarter_sizes.patch) changes the sizes in
       agave_guard/sizing/pad.py and its build is `make netlists`. signoff's faults check caught it in
       the CI run of commit 19ffa19 with PS 17.37 V at ss_hot, and tests/test_pad_fault.py holds
       the patch. The rail_clamp faults' patches (tests/cases/faults/trigger_cap_x10_sizes.patch and
       mesd_half_sizes.patch) change agave_guard/sizing/, and their build, `make clamp`, remakes the
       clamp's GDS, its schematics and its own extraction, on which the rows run. io_guard's two faults
       (pad_quarter and mesd_half) build with `make io`, which remakes io_guard's GDS, the schematics and
       its own extraction, and PS runs on the extracted netlist. In the signoff run on the tree of commit
       d2558fe pad_quarter read 17.50 V and mesd_half 10.18 V at ss_hot, both caught
       (doc/io_guard.md, section 8).
   * - 26
     - A netlist that lost half its strap resistance reads PS about 2.6 % low, inside a 5 % bar.
     - high
     - The rise of PS from schematic to extracted netlist is compared with the extracted path resistance
       times the peak current within 15 %.
     - agave_guard/analysis/pad_wiring.py in `make study`: the rise is 1.02 times R I on PS and 1.00 on
       ND (doc/pad_guard.md, section 7). tests/test_pad_wiring.py fails a copy with every wiring resistor
       halved (ratio 0.54) and holds the check just inside and past 15 % in both senses. On the laid-out
       io_guard, agave_guard/analysis/io_wiring.py (in `make study`) reads 0.92 on PS and 0.93 on ND at
       ss_hot with the wiring at 125 C, and also holds every leg against its hand figure within 20 %
       (finding 29); tests/test_io_wiring.py fails a copy with every resistor halved on every leg and on
       the rise (doc/io_guard.md, section 6.2).

7. Review of the pad benches' start
===================================

The pad benches' change to a 50 ns window started from 0 V (uic) went to one helper session that had only
the specification and the change. It ran about 300 probes of the benches on io_guard with the gate at the
drain and with each trigger, with and without strap resistors in MESD. The rows below give what it
found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - From an operating point the floating pad and rail can settle near the kit's 10 V substrate
       breakdown before the zap: ND at tt with 1 mOhm in MESD's drain and source read 15.77 V with
       rc_hold, the rail at 9.77 V before the zap, and holding only the pad at 0 V moved the case to
       ss_cold (14.66 V).
     - high
     - PS, PD and ND start from 0 V with the source's plate charged (uic). Every PS, PD and ND peak of
       both netlists matched the operating-point start within 0.1 mV where that start was sound.
     - tests/test_clamp_triggers.py holds ND at tt under 10 V with 1, 10 and 33 mOhm straps. The
       io_guard signoff run reads PS 9.4531 V and ND 9.3912 V at ss_hot as before.
   * - U2
     - NS has no sound start at ss_hot and ff_hot: from 0 V the floating VDD stops ngspice near 1.4 ns,
       and from an operating point it runs only when that pre-charges VDD by 0.6 to 0.9 V. With rc_hold
       it stopped at both corners from either start.
     - medium
     - NS starts from 0 V with 10 pF between VDD and VSS, which stands for the rail's own capacitance
       and carries none of NS's current. PD, whose floating VSS stopped the quarter-width planted copy
       at ff_hot from 0 V, holds the same capacitor.
     - The io_guard signoff run reads NS 6.7542 V and PD 6.8478 V at ss_cold as before, and the planted
       cases read as in doc/study_pad.md, section 5. The review ran NS at every corner on both netlists
       with the same figures (6.571 to 6.754 V). The strips versions' PD and NS moved by 0.3 to 0.7 V
       (doc/study_pad.md, section 4).
   * - U3
     - The 50 ns window, like the 100 ns one before it, ends before rc_inverter lets go, so its pad reads
       9.70 V where a 3 us run reads up to 11.46 V near 1 us. The rail bench's 6.5 V bound does not
       cover this, since the pad sits several volts above the rail.
     - medium
     - The bench comment and the trigger study state it, and the study's table gives the 3 us figures.
       rc_hold held at every corner over 3 us, and the choice does not change.
     - doc/study_triggers.md, section 3. The four pad benches now run 3 us, and io_guard signs off on
       them with rc_hold on its extracted netlist (doc/io_guard.md, section 5).

8. Review of the io_guard layout and the PS and ND levers
=========================================================

The io_guard layout, its own extraction with the kit's wiring coefficient and the pruned networks, the pad
benches' 3 us window with a 2 ns step, the lever attempts and the choice of seven backing diodes and 150
MESD fingers went to one helper session that had only the requirements and the change. It ran its probes
in a copy of the tree. The rows below give what it found and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - An extraction with every metal sheet value halved, vias kept, passes the pad-side legs against
       their hand figures: PAD (PS) reads -14.5 %, X -16.4 %, Y -19.3 % and PAD (ND) -13.6 %, since metal
       is only 29 to 34 % of each of those legs and vias are the rest. Only the legs through MESD fail.
     - high
     - Not fixed in this change. The legs must be split into their metal and via parts, or held per
       layer, so that a factor of 2 in either is seen.
     - Open. The closing note of the change lists it, and tests/test_io_wiring.py holds only the copy
       with every resistor halved, which every leg fails.
   * - I2
     - The legs through MESD's straps read 18 to 19 % under their hand figure, because
       `hand.strap_resistance` reads 92.2 mOhm at 150 fingers against the extraction's 76.2 mOhm. A
       further 1 % moves them out, and a halved join inside them moves them out with it.
     - medium
     - Not fixed in this change; the hand band term along the whole array is the suspect
       (doc/rail_clamp.md, section 4.2).
     - doc/io_guard.md, section 6.2 gives the figures.
   * - I3
     - The CI price of the width (`io_levers.ci_price_s`, 43 minutes) leaves out the three extractions of
       io_guard, the trigger study's zaps at 150 fingers and the study versions on the 3 us decks.
     - medium
     - The time of `.ci/run` on two cores is measured for the chosen design and reported with the
       change. Its build targets remake the views only when a source changed, which saves two rounds of
       extraction.
     - The closing note of the change gives the measured CI time.
   * - I4
     - The signoff report in build/ at review time came from a run with `--only faults`, so spec, DRC, LVS
       and pex were not judged on it.
     - medium
     - The reviewer ran DRC, LVS, pex and lock on a copy, all passing. Every figure of the datasheet
       names its run, and CI runs the whole configuration.
     - doc/io_guard.md, section 5; the CI log of the change.
   * - I5
     - The half-width fault is caught by PS at ss_hot alone, 10.18 V against 10 V.
     - low
     - Kept as it stands; the catch is claimed from that figure only. ND reads 10.28 V on the same copy
       and could be a second entry.
     - doc/io_guard.md, section 8.
   * - I6
     - The input cell's strap limit rose from 50 to 60 mV when the rows grew to seven diodes.
     - low
     - The limit is the plan's own share of the 300 mV path budget, which still binds. Counted with the
       TopVia2 banks the straps exceed both, which is a listed miss.
     - tests/test_pad_strap_banks.py; doc/pad_guard.md, section 4.2.

9. Report on the datasheets
===========================

A report on the datasheets found that they did not state the rail load behind the rail and pad rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A few nanofarads on VDD slow the zap's edge, so the clamp does not fire and the rail rises past 6.5 V.
     - high
     - Stated in the datasheets only.
     - doc/rail_clamp.md, sections 1 and 5; doc/io_guard.md, section 5.

10. Report on TM2.bR and LU.b
=============================

A run of commit 6edf3fa on a clean checkout found TopMetal2 spaces under the 5 um of the kit's rule TM2.bR
in all three blocks, and N+ Activ of MESD beyond the 20 um of its latch-up rule LU.b, which the sign-off's
DRC here does not report. Rows L1 to L3 are those findings. The fix went to one helper session that had only
the requirements and the change. It worked the cases of rows L4 to L8 with probes on the drawn layouts and
the kit's single DRC tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - pad_guard's TopMetal2 straps over the backing rows stood 2 and 3 um apart along the rows' 137 um, in
       pad_guard and again in io_guard.
     - high
     - Each strap is drawn inside its TopMetal1 band so that neighbours stand 5 um apart, within a row and
       across the two rows.
     - tests/test_layout_rules.py; tests/test_pad_layout.py; doc/pad_guard.md, section 4.2.
   * - L2
     - MESD's VSS and VDD towers stood 2.2 um apart over 106 um, and io_guard's VDD risers 2 um apart over
       50.35 um.
     - high
     - The towers stand 5 um apart, and io_guard's risers are drawn back to 5 um apart.
     - tests/test_layout_rules.py; doc/rail_clamp.md, section 4.1; doc/io_guard.md, section 4.2.
   * - L3
     - The middle of MESD's 50 um fingers, one PCell of 150 fingers in its ring, lay about 27 um from a tie.
     - high
     - MESD is drawn as four PCells of at most 38 fingers with a substrate tie column between each two.
       The schematic keeps one device of 150 fingers, which the kit's LVS deck matches.
     - tests/test_layout_rules.py; doc/rail_clamp.md, section 4.1.
   * - L4
     - The TM2.bR measurement judged a space pair by the midpoints of its edges, so a line 6 um wide for
       52 um at its end, beside another line 3 um away, passed.
     - medium
     - A pair counts where the boundary of a part wider than 5 um runs more than 50 um along it.
     - tests/test_layout_rules.py, test_wide_space_counts_the_wide_part_of_a_line.
   * - L5
     - The LU.b measurement grew the ties with square corners, so N+ Activ 24 um from a tie on a diagonal
       passed.
     - medium
     - The ties are grown by a 64-gon inside the 20 um circle.
     - tests/test_layout_rules.py, test_tie_space_is_round_at_a_corner.
   * - L6
     - pad_guard's X and Y hand drops counted their TopMetal2 as tall as the TopMetal1 band, where the drawn
       straps are 1.7 and 2.7 um less. X read 51.7 mV where the drawn strap gives 55.3 mV.
     - low
     - The hand figure takes the drawn strap's height. Every strap stays under 60 mV and each path under
       300 mV.
     - tests/test_pad_layout.py, test_inner_straps_count_the_drawn_topmetal2.
   * - L7
     - With the half-width fault's 75 fingers, the VSS bus's strip lands 0.2 um off a tower piece's edge
       and leaves a TopMetal2 notch of 1.8 um, under TM2.b's 2 um. The tree before this change had one of
       1.71 um on the same copy. The design's 150 fingers have none.
     - low
     - Not fixed. The fault's copy is simulated for its rows, and its layout is not signed off.
     - A listed miss of tests/test_layout_rules.py.
   * - L8
     - io_guard's VSS risers are also drawn back to 5 um apart, though they run only 28 um.
     - low
     - Kept, so that every riser keeps one space. The VSS join's hand drop stays at 4.6 mV.
     - doc/io_guard.md, section 4.2.
