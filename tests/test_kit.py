# =============================================================================
# test_kit.py : kit paths, layers and the PCell loader
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from agave_guard import kit

ROOT = Path(__file__).resolve().parents[1]


def test_layers_read_by_name():
    assert kit.layer("Metal1.drawing") == (8, 0)
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1.text") == (8, 25)


def test_unknown_layer_fails():
    with pytest.raises(kit.KitError, match="unknown layer"):
        kit.layer("Metal99.drawing")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_pdk_root_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        kit.kit_root()


def test_wrong_kit_name_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.kit_root("nokit")
    with pytest.raises(kit.KitError, match="unknown kit"):
        kit.layer("Metal1.drawing", name="nokit")


def test_pcells_load():
    library = kit.load_pcells()
    assert library.name() == "SG13_dev"
    assert "dantenna" in library.layout().pcell_names()


def test_pcells_load_in_parallel_processes():
    # the kit preprocesses into fixed temporary names; eight loads at once must all succeed
    script = "from agave_guard import kit; print(kit.load_pcells().name())"
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    runs = [subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, env=env) for _ in range(8)]
    outputs = [run.communicate(timeout=300)[0] for run in runs]
    assert [run.returncode for run in runs] == [0] * 8, outputs
    assert all(output.strip().endswith("SG13_dev") for output in outputs)
