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

CONFIGS      := signoff/primitives.toml

.PHONY: setup netlists gds extract figures sizing signoff test clean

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

netlists: $(VENV_HDL21)/.done
	$(PY_HDL21) -m agave_guard.circuits.gallery --out cells

gds: $(VENV)/.done
	$(PY) -m agave_guard.layout.gallery --out build/gds

# own extraction of the cells Magic cannot extract (kit ESD diodes)
ESD_CELLS = $(shell $(PY) -c 'from agave_guard.sizing import primitives; print(*primitives.ESD_ARRAYS)')

extract: gds netlists
	@set -e; for cell in $(ESD_CELLS); do $(PY) -m agave_guard.extract $$cell; done

figures: gds
	$(PY) -m agave_guard.layout.render build/gds/dpant_w20.gds doc/dpant_w20.png
	$(PY) -m agave_guard.layout.render build/gds/rppd_x4.gds doc/rppd_x4.png
	$(PY) -m agave_guard.layout.render build/gds/hvn_f4w5.gds doc/hvn_f4w5.png
	$(PY) -m agave_guard.layout.render build/gds/cmim_cc4.gds doc/cmim_cc4.png
	$(PY) -m agave_guard.layout.render build/gds/esd_vdd4_x1.gds doc/esd_vdd4_x1.png

# ---- sizing -----------------------------------------------------------------

sizing: $(VENV)/.done
	$(PY) -m agave_guard.sizing.clamp

# ---- sign-off and tests -----------------------------------------------------

signoff: gds netlists extract
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: setup gds netlists extract
	$(PY) -m pytest -q tests
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build
