# agave-guard

agave-guard is a Python library of parameterised SG13G2 3.3 V layout primitives and the ESD protection
blocks built from them. The primitives are drawn with klayout.db on the kit's SG13_dev PCells, the
schematics come from Hdl21 generators, and the benches are plain ngspice decks.

## 1. Set-up and run

The two commands below work on a fresh clone. Each installs what it needs into `.venv` (Python 3.11,
klayout, numpy, scipy, lcapy, scikit-rf, matplotlib, pytest) and `.venv-hdl21` (hdl21 7.0.0 and
ihp-hdl21 7.0.0), both pinned in `requirements.txt` and `requirements-hdl21.txt`.

```
make signoff    # builds every layout and schematic, then runs signoff on every configuration
make test       # the unit tests, then the same sign-off runs
make extract    # the own extraction of the cells with kit ESD diodes, which Magic cannot extract
make clamp      # the rail clamp's layout, schematics and own extraction alone (its faults' build)
make io         # io_guard's layout, schematics and own extraction alone (its faults' build)
make rings      # the ring check on every built layout that holds a diode or a MOS gate
make sizing     # the MESD width, the pad cell's diodes, resistors and clamp bound, its straps and PAD
                #   metal against the layout's extraction, MESD's extracted straps against the hand
                #   figure, the diode-string window and the RC triggers' time constants
python -m agave_guard.analysis.io_levers    # the PS and ND lever attempts on copies of the tree,
                #   about 30 CPU minutes, outside CI; writes agave_guard/sizing/io_attempts.csv
python -m agave_guard.analysis.io_wiring    # io_guard's extracted HBM legs against the hand figures
                #   and the pad peaks' rise against R times I (in make study)
make study      # the pad cell's recorded versions, the clamp-bound runs, the planted cases, the
                #   pad modes with the extracted pad cell (doc/pad_guard.md, section 7), the
                #   admittance study (doc/study_admittance.md) and the trigger study
                #   (doc/study_triggers.md)
make skewed     # the trigger study again with the sf and fs crossings, once, outside CI
make dn2        # the isolated diodevss probe that settled D_N2 by LVS (doc/study_pad.md)
```

CI runs `.ci/run`, which calls `make test` (with `make rings`), `make sizing` and `make study` and prints
`signoff/pending`.

## 2. Tools the project needs

The machine must provide the tools below. The kit is found through `PDK_ROOT` (default `/opt/pdk`).

| tool | used for |
|------|----------|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| ngspice 45, Magic, Netgen, KLayout | called by `signoff` |
| Python 3.11 | the two virtual environments |
| `$PYTHON_EXE` (or `python3`) with klayout and docopt | the kit's KLayout LVS deck, which the own extraction runs for its devices |
| the ihp-sg13g2 kit | PCells, layer table and device models |

Only a `signoff` run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the list of open items in `signoff/pending`, and such a run is not signed off.

## 3. Contents

The repository is laid out as follows. The package's imports run one way, bottom to top: kit.py,
tech.py and spice.py; sizing/; layout/, circuits/ and extract/, which never import each other; blocks/
and checks/; analysis/, which nothing imports. `tests/test_imports.py` holds that order and refuses a
circle.

| path | holds |
|------|-------|
| `agave_guard/kit.py` | kit paths, layer numbers read from the kit's sg13g2.lyp, the SG13_dev loader |
| `agave_guard/tech.py` | the kit's Magic extract tech and ITF interconnect values, read |
| `agave_guard/spice.py` | the ngspice runner, the strict `name = number` reader and the SPICE number reader |
| `agave_guard/sizing/` | gallery sizes, hand figures from the kit's model files and ESD cards, the MESD width, the pad cell's versions, sizing decks and strap figures, the diode-string window and the trigger sizes, io_guard's joins, the recorded lever attempts (`io_attempts.csv`) and the choice among them, and the hand figures of the ESD PCells' combs and the pins' TopVia2 banks |
| `agave_guard/layout/` | tap rings, antenna-diode strips, rppd strings, hv MOS arrays, cap_cmim arrays, ESD diode arrays, the bare ESD probe, the gallery writer, the clamp trigger's parts and its Metal3 routing channel |
| `agave_guard/circuits/` | Hdl21 generators of the gallery, pad_guard, io_guard and the five rail_clamp candidates, and a strict netlist reader |
| `agave_guard/extract/` | own extraction of the cells that hold kit ESD diodes, pad_guard, rail_clamp and io_guard among them (`make extract`): ESD diodes, rppd, hv MOS finger by finger and cap_cmim, with the resistance of every net from the device contacts to the ports, each wiring resistor with the temperature coefficient of the kit's Rparasitic, inner nets named after the schematic (a hierarchical schematic is flattened), and its comparison with Magic |
| `agave_guard/blocks/` | the pad_guard, rail_clamp and io_guard layouts (`make gds`) |
| `agave_guard/checks/` | the ring check (`make rings`): every diode and MOS gate inside a closed, contacted tap ring |
| `agave_guard/analysis/` | bench figures against hand values, HBM source figures, the pad bench runner, the pad budget and layout reports (`make sizing`), the wiring study of the extracted pad cell, the clamp-bound runs, the admittance study of equations (2.2) and (2.3), the trigger comparison, MESD's extracted straps, the rail clamp's and io_guard's waveform figures, io_guard's lever attempts and its wiring against the hand figures |
| `cells/` | generated SPICE schematics, each naming its generator in its first line |
| `benches/` | ngspice decks of the pad, rail and gallery rows, with the HBM source and the model of the isolated diodevss in `benches/lib/` |
| `signoff/` | configurations, the locked limits and the open items |
| `doc/` | the gallery, pad_guard, rail_clamp and io_guard datasheets, the clamp sizing, pad cell, admittance and trigger reports, the design review table |
| `tests/` | pytest, with own inputs in `tests/cases/` |

`pad_guard` is laid out and signed off on its own extraction (doc/pad_guard.md, its datasheet).
`rail_clamp`, with the chosen trigger rc_hold, is laid out and signed off on its own extraction
(doc/rail_clamp.md). The five trigger candidates are built at schematic level and compared in
`signoff/clamp_triggers.toml` (doc/study_triggers.md). `io_guard`, the two blocks placed together, is
laid out and signed off on its own extraction (doc/io_guard.md), and its backing diodes and MESD's width
were chosen there from recorded attempts. `signoff/pending` lists what is open.

## 4. Known issues

The sign-off's DRC on this machine does not report two rules of the kit's layout rules, TM2.bR (a
TopMetal2 space of 5 um beside a line wider than 5 um over a run of more than 50 um) and LU.b (every part
of N+ Activ outside NWell within 20 um of a substrate tie). `tests/test_layout_rules.py` measures both on
the three blocks as `make gds` draws them, and all three meet both. A miss of either would be listed here
under its sign-off name (such as `io_guard-esd:drc:io_guard/LU.b`), not in `signoff/pending`.
