# Clamp sizing and the HBM source

## 1. Design

The rail clamp discharges the HBM current through MESD, a multi-finger sg13_hv_nmos with its drain on
VDD and its source and bulk on VSS. The kit's PSP card has no snapback, so MESD carries the whole zap in
channel conduction and its width sets the clamp voltage. `agave_guard/sizing/clamp.py` finds that width
from the kit's model. The HBM source of every bench is `benches/lib/hbm_source.sp`. Both parts are run
in CI (`make sizing` and the hbm_mesd bench of the primitives gallery).

## 2. MESD width

### 2.1 Method

MESD is drawn as 50 um fingers of L = 0.45 um, the form of the gallery cell hvn_f40w50 (doc/primitives.md,
section 7). For every count from 8 to 120 fingers, one DC operating point forces 2 kV / 1.5 kOhm =
1.333 A into the drain with the gate on the drain, which is the gate at the rail. This runs once at each
corner of the locked `signoff/rail_clamp.limits.toml`, with the schematic's one-instance form (w = n 50 um,
ng = n). The strap drop of the same array by hand (doc/primitives.md, section 7.3) is added, and the
worst corner of each count is kept. The limit is the 6.5 V of the locked rail_peak_hbm row.

Only the gate at the rail is built. A trigger's own gate drive is a later input of the same search, and
`sweep_deck` refuses any other drive until then.

### 2.2 Results

The figures below are printed by `make sizing` on commit 90a9831 (also in that commit's CI log).

| figure | value |
|--------|-------|
| peak current | 1.3333 A |
| smallest width that holds 6.5 V | 1100 um (22 fingers), 6.466 V at ss_hot |
| chosen width | 2000 um (40 fingers), 4.407 V at ss_hot |
| of which strap drop by hand | 0.079 V |
| margin to 6.5 V | 2.09 V |
| half width | 1000 um, 6.802 V at ss_hot |

The chosen width is the gallery's clamp-sized nMOS. The drain voltage of its 40 fingers at each locked
corner, without the straps, is listed below.

| corner | drain voltage at 1.333 A |
|--------|--------------------------|
| tt | 3.723 V |
| ss_hot | 4.328 V |
| ss_cold | 3.812 V |
| ff_hot | 3.752 V |
| ff_cold | 3.282 V |

The review probe of doc/review2_probes.md (section 4) read 4.33 V for the same 2 mm form at ss and 125 C.

### 2.3 The half-width fault

The fault "clamp nMOS at half width" fails the 6.5 V rail peak at the chosen 2 mm, where half the width
reads 6.80 V. The fault is caught only while the width stays under twice the smallest width, about
2.2 mm. The pad budget (the PS and ND pad peaks) asks for a clamp voltage near 4.0 to 4.3 V at 1.333 A
(architecture, section 3), and a width chosen for it above 2.2 mm puts the fault out of reach. The
module prints which of the two holds for the width it is given, and the width is never narrowed to
keep the fault caught.

### 2.4 Second figure

The DC figure was compared with an HBM transient on the same netlist. benches/hbm_mesd.sp zaps 2 kV
into hvn_f40w50 and reads the drain voltage at the transient's current peak, then forces that current
into a second copy at DC. On the netlists that Magic extracted, the two agree within 0.1 % at tt, ss_hot
and ff_cold (doc/primitives.md, section 7.4), and a row holds them within 2 %. On the schematic, a run
of the same deck at ss and 125 C read 4.418 V at the voltage peak and 4.304 V at the current peak of
1.318 A, against 4.294 V at DC. The voltage peak lies 2.9 % above the DC point, because the drain
voltage leads the current by about 110 ps during the ramp.

Note that the extracted form reads 0.10 V more than the schematic at DC (4.398 V against 4.294 V at ss
and 125 C). Magic extracts 40 single-finger devices, and a scratch deck of 40 single fingers with no
wiring read 4.430 V against 4.327 V for one instance of 40 fingers at 1.333 A. The sizing uses the
one-instance form of the schematic.

## 3. HBM source

### 3.1 Design

The source is 100 pF charged to the zap voltage, discharged into its output through a conductance that
rises linearly from zero to 1/1.5 kOhm over trise (2.5 ns, or 0.25 ns for the fast variant) and then
stays there. It has no series inductance. The capacitor is charged by an `.ic` inside the subcircuit,
which holds it at the zap voltage during the transient's operating point while every other node solves
its own, so a powered rail starts at its supply. A capacitor's own ic= is read only with uic, which
would start the whole circuit at 0 V. A 1 TOhm bleed gives the plate a DC path, and the ramp is a PWL
source so that its corners are time-step breakpoints.

Every HBM deck includes the source by its path from the project's root, drives a second copy
(hbm_short) into a zero-volt ammeter, and sources `benches/lib/hbm_short_figures.sp` after the
transient. That script prints i_short_a and t_rise_ns from rising crossings of the current in the
zap's direction only, so a decaying edge or a zap of the wrong sign gives no figure.

### 3.2 Figures

Into a short the current is vzap / R (t / trise) exp(-t^2 / (2 trise tau)) during the ramp, with
tau = 150 ns, so it peaks at the ramp's end. By hand the peak is 1.333 A exp(-trise / 2 tau), and the
10 to 90 % rise is 0.8 trise less 0.036 trise^2 / tau. The figures below come from
`tests/test_hbm_source.py` (tests/cases/hbm_short.sp, one thread).

| source | peak | by hand | rise | by hand |
|--------|------|---------|------|---------|
| 2 kV, 2.5 ns ramp | 1.322269 A | 1.322268 A | 1.998446 ns | 1.9985 ns |
| -2 kV, 2.5 ns ramp | 1.322269 A | 1.322268 A | 1.998446 ns | 1.9985 ns |
| 2 kV, 0.25 ns ramp | 1.332224 A | 1.332223 A | 0.199985 ns | 0.199985 ns |

The test holds each peak within 0.5 % and each rise within 0.05 % of the hand figure. It also applies
tests/cases/hbm_fixed_switch.patch to a copy of the source. The patch turns it into the fixed
on-resistance switch of design review finding 2 (a conductance ramping to 1 S over 2 ns in series with
1.5 kOhm). That copy reads 1.3255 A, which the short-circuit row would pass, and a rise of 0.012 ns,
which fails the 1.8 to 2.2 ns row.

## 4. Run time

One HBM transient of the 2 mm MESD at ss_hot, as drawn (the netlist that Magic extracted with
capacitance, 40 finger devices), took 0.19 s of wall time in the run folder of `signoff sim
signoff/primitives.toml hbm_mesd --corner ss_hot`. The same deck on Magic's "rc" netlist of the cell,
which holds 3931 resistors, took 25 s. The 12 s of the plan's run-count table was not reproduced with
either form. The whole CI run of commit 90a9831 took 86 s on two cores (section 5).

## 5. Not run

The sizing ran with the gate at the rail only, at the five locked corners and not at the skewed ones,
and without any wiring beyond the straps. No trigger, pad diode or pad budget was simulated. The
schematic HBM run and the 40-finger DC deck of section 2.4 were run once by hand and are not committed
tests.
