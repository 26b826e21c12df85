# =============================================================================
# test_pad_fault.py : the planted pad_quarter sizes patch
# =============================================================================

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from agave_guard.sizing import pad

ROOT  = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "faults" / "pad_quarter_sizes.patch"
SIZES = Path("agave_guard") / "sizing" / "pad.py"


def apply_patch(patch, folder):
    """A patched copy of the sizing module in folder, as signoff plants it."""
    copy = Path(folder) / SIZES
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / SIZES, copy)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(folder), "-i", str(patch)],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or "fuzz" in result.stdout:
        raise RuntimeError(f"{Path(patch).name} does not apply cleanly: {result.stdout}{result.stderr}")
    return copy


def described(cell):
    return [(label, anode, cathode, group.device, group.count, group.w, group.l)
            for label, anode, cathode, group in cell.groups()]


def load(path):
    spec = importlib.util.spec_from_file_location("pad_quarter", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Patch file
# -----------------------------------------------------------------------------

def test_first_line_names_a_deliberate_bug():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()


def test_patch_applies_cleanly(tmp_path):
    assert apply_patch(PATCH, tmp_path).read_text() != (ROOT / SIZES).read_text()


def test_garbled_patch_fails(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(PATCH.read_text().replace('-    "esd":', '-    "esd_gone":'))
    with pytest.raises(RuntimeError, match="does not apply"):
        apply_patch(garbled, tmp_path / "copy")


# -----------------------------------------------------------------------------
# Patched sizes
# -----------------------------------------------------------------------------

def test_patched_esd_keeps_a_quarter(tmp_path):
    quarter = load(apply_patch(PATCH, tmp_path)).VERSIONS["esd"]

    assert [group.device for group in quarter.d_p1] == ["diodevdd_2kv"]
    assert [group.count for group in quarter.d_p1] == [1]
    assert [(group.device, group.count) for group in quarter.d_n2] == [("idiodevss_4kv", 1)]
    assert (quarter.d_n1.device, quarter.d_n1.count) == ("diodevdd_4kv", round(pad.CHOSEN_BACK / 4))
    assert (quarter.d_p2.device, quarter.d_p2.count) == ("diodevss_4kv", round(pad.CHOSEN_BACK / 4))


def test_patch_leaves_other_versions_and_the_choice(tmp_path):
    patched = load(apply_patch(PATCH, tmp_path))

    assert patched.CHOSEN_BACK == pad.CHOSEN_BACK
    for name in ("probe", "strips_thesis", "strips_300f"):
        assert described(patched.VERSIONS[name]) == described(pad.VERSIONS[name])
