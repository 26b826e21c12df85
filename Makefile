# =============================================================================
# Makefile : set-up, views, sign-off and tests of agave-guard
# =============================================================================

PYTHON_BASE  ?= python3.11
VENV         := .venv
VENV_HDL21   := .venv-hdl21
PY           := $(VENV)/bin/python
PY_HDL21     := $(VENV_HDL21)/bin/python
export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)

CONFIGS      := signoff/primitives.toml signoff/pad_guard.toml signoff/io_guard.toml signoff/rail_clamp.toml

# clamp trigger candidates at schematic level: the chosen one and the reference
# in make test, the others in make study (doc/study_triggers.md)
TRIGGERS_TEST  := rc_hold rc_inverter
TRIGGERS_STUDY := diode_trigger positive_feedback double_detector

# pad cell versions, clamp-bound runs and planted cases outside CI (doc/study_pad.md)
STUDY_PAD    := probe strips_thesis strips_300f
STUDY_IO     := probe strips_thesis strips_300f

.PHONY: setup netlists gds extract clamp io rings figures sizing signoff study skewed dn2 test clean

# ---- environments -----------------------------------------------------------

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

$(VENV_HDL21)/.done: requirements-hdl21.txt
	$(PYTHON_BASE) -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/pip install --quiet -r requirements-hdl21.txt
	touch $@

setup: $(VENV)/.done $(VENV_HDL21)/.done

# ---- views ------------------------------------------------------------------

# The views are remade only when a source changed: test, sizing and study each
# ask for them, and the extraction of the three blocks takes about six minutes.
SOURCES := $(shell find agave_guard -name '*.py') $(wildcard benches/lib/*.lib)

netlists: build/.netlists.done
build/.netlists.done: $(VENV_HDL21)/.done $(SOURCES)
	$(PY_HDL21) -m agave_guard.circuits.gallery --out cells
	$(PY_HDL21) -m agave_guard.circuits.pad_guard --out cells
	$(PY_HDL21) -m agave_guard.circuits.dn2_probe --out cells
	$(PY_HDL21) -m agave_guard.circuits.rail_clamp --out cells
	@mkdir -p build && touch $@

gds: build/.gds.done
build/.gds.done: $(VENV)/.done $(SOURCES)
	$(PY) -m agave_guard.layout.gallery --out build/gds
	$(PY) -m agave_guard.blocks.pad_guard --out build/gds
	$(PY) -m agave_guard.blocks.rail_clamp --out build/gds
	$(PY) -m agave_guard.blocks.io_guard --out build/gds
	@touch $@

# own extraction of the cells Magic cannot extract (kit ESD diodes)
ESD_CELLS = $(shell $(PY) -c 'from agave_guard.sizing import primitives; print(*primitives.ESD_ARRAYS)')

extract: build/.extract.done
# the two large blocks run beside the rest, each failure stopping the target
build/.extract.done: build/.gds.done build/.netlists.done
	@set -e; \
	$(PY) -m agave_guard.extract io_guard --schematic cells/io_guard_esd_rc_hold.spice --grid 0.5 & io=$$!; \
	$(PY) -m agave_guard.extract rail_clamp --schematic cells/rail_clamp_rc_hold.spice --grid 0.5 & rail=$$!; \
	for cell in $(ESD_CELLS); do $(PY) -m agave_guard.extract $$cell; done; \
	$(PY) -m agave_guard.extract pad_guard --schematic cells/pad_guard_esd.spice; \
	wait $$rail; wait $$io
	@touch $@

# the rail clamp's views alone, which its planted faults rebuild
clamp: $(VENV)/.done $(VENV_HDL21)/.done
	$(PY) -m agave_guard.blocks.rail_clamp --out build/gds
	$(PY_HDL21) -m agave_guard.circuits.rail_clamp --out cells
	$(PY) -m agave_guard.extract rail_clamp --schematic cells/rail_clamp_rc_hold.spice --grid 0.5

# io_guard's views alone, which its planted faults rebuild
io: $(VENV)/.done $(VENV_HDL21)/.done
	$(PY) -m agave_guard.blocks.io_guard --out build/gds
	$(PY_HDL21) -m agave_guard.circuits.pad_guard --out cells
	$(PY_HDL21) -m agave_guard.circuits.rail_clamp --out cells
	$(PY) -m agave_guard.extract io_guard --schematic cells/io_guard_esd_rc_hold.spice --grid 0.5

# the ring check on every built layout that holds a diode or a MOS gate
RING_CELLS = $(shell $(PY) -c 'from agave_guard.sizing import primitives as p; \
    print(*[c for c in p.gallery_cells() if c not in p.RPPD_STRINGS and c not in p.CMIM_ARRAYS])') pad_guard rail_clamp io_guard

rings: gds
	$(PY) -m agave_guard.checks.rings $(foreach cell,$(RING_CELLS),build/gds/$(cell).gds)

figures: gds extract
	$(PY) -m agave_guard.layout.render build/gds/dpant_w20.gds doc/dpant_w20.png
	$(PY) -m agave_guard.layout.render build/gds/rppd_x4.gds doc/rppd_x4.png
	$(PY) -m agave_guard.layout.render build/gds/hvn_f4w5.gds doc/hvn_f4w5.png
	$(PY) -m agave_guard.layout.render build/gds/cmim_cc4.gds doc/cmim_cc4.png
	$(PY) -m agave_guard.layout.render build/gds/esd_vdd4_x1.gds doc/esd_vdd4_x1.png
	$(PY) -m agave_guard.layout.render build/gds/pad_guard.gds doc/pad_guard.png
	$(PY) -m agave_guard.layout.render build/gds/rail_clamp.gds doc/rail_clamp.png
	$(PY) -m agave_guard.analysis.rail_waves power_on_fast build/extract/rail_clamp.spice \
	    --plot doc/rail_clamp_power_on.png > /dev/null
	$(PY) -m agave_guard.analysis.rail_waves hbm_rail build/extract/rail_clamp.spice \
	    --plot doc/rail_clamp_hbm.png > /dev/null
	$(PY) -m agave_guard.layout.render build/gds/io_guard.gds doc/io_guard.png
	$(PY) -m agave_guard.analysis.rail_waves hbm_ps build/extract/io_guard.spice \
	    --plot doc/io_guard_ps.png > /dev/null
	$(PY) -m agave_guard.analysis.admittance --plot doc/admittance_r.png > /dev/null

# ---- sizing -----------------------------------------------------------------

sizing: gds extract
	$(PY) -m agave_guard.sizing.clamp
	$(PY) -m agave_guard.analysis.pad_budget
	$(PY) -m agave_guard.analysis.pad_budget --version strips_300f
	$(PY) -m agave_guard.analysis.pad_layout
	$(PY) -m agave_guard.analysis.clamp_layout
	$(PY) -m agave_guard.sizing.triggers
	$(PY) -m agave_guard.sizing.level_triggers

# ---- sign-off and tests -----------------------------------------------------

signoff: gds netlists extract
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@set -e; for variant in $(TRIGGERS_TEST); do signoff run signoff/clamp_triggers.toml -D variant=$$variant; done

# D_N2 settled by LVS: the isolated diodevss probe, for a scratch configuration
# as doc/study_pad.md describes
dn2: $(VENV)/.done netlists
	$(PY) -m agave_guard.layout.esd_isolated --out build/gds

# Each run's verdict goes to build/study/verdicts.txt. Every recorded version
# ends in SIGNOFF OPEN with its misses in signoff/pending, so any failure stops
# the target. The planted cases, the clamp-bound runs and the admittance study
# print their figures, and a failed run stops the target before its print.
study: gds netlists extract
	@mkdir -p build/study; : > build/study/verdicts.txt
	@set -e; for variant in $(STUDY_PAD); do \
	    signoff run signoff/pad_guard_versions.toml -D variant=$$variant > build/study/pad_guard-$$variant.txt ; \
	    tail -n 1 build/study/pad_guard-$$variant.txt | tee -a build/study/verdicts.txt; done
	@set -e; for variant in $(STUDY_IO); do \
	    signoff run signoff/io_guard_versions.toml -D variant=$$variant > build/study/io_guard-$$variant.txt ; \
	    tail -n 1 build/study/io_guard-$$variant.txt | tee -a build/study/verdicts.txt; done
	$(PY) -m agave_guard.analysis.pad_planted > build/study/planted.txt && cat build/study/planted.txt
	$(PY) -m agave_guard.analysis.pad_wiring --folder build/study/wiring > build/study/wiring.txt \
	    && cat build/study/wiring.txt
	$(PY) -m agave_guard.analysis.io_wiring > build/study/io_wiring.txt && cat build/study/io_wiring.txt
	$(PY) -m agave_guard.analysis.clamp_bound > build/study/clamp_bound.txt && cat build/study/clamp_bound.txt
	$(PY) -m agave_guard.analysis.admittance --folder build/study/admittance --plot build/study/admittance_r.png \
	    > build/study/admittance.txt && cat build/study/admittance.txt
	@set -e; for variant in $(TRIGGERS_STUDY); do \
	    signoff run signoff/clamp_triggers.toml -D variant=$$variant > build/study/clamp_triggers-$$variant.txt ; \
	    tail -n 1 build/study/clamp_triggers-$$variant.txt | tee -a build/study/verdicts.txt; done
	$(PY) -m agave_guard.analysis.triggers --folder build/study/triggers > build/study/triggers.txt \
	    && cat build/study/triggers.txt

# the sf and fs crossings of the power-on and leakage benches, once, outside CI
skewed: study
	$(PY) -m agave_guard.analysis.triggers --skewed --folder build/skewed > build/skewed.txt && cat build/skewed.txt

test: setup gds netlists extract rings
	$(PY) -m pytest -q tests
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@set -e; for variant in $(TRIGGERS_TEST); do signoff run signoff/clamp_triggers.toml -D variant=$$variant; done

clean:
	rm -rf build
