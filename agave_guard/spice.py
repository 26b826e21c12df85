# =============================================================================
# spice.py : ngspice runner and strict figure reader
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from agave_guard import kit

# a safety net only: every deck here is a DC or short transient run
RUN_LIMIT_S = 600


class SpiceError(RuntimeError):
    pass


def environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root())
    env["PDK"] = kit.KIT_NAME            # the kit's .spiceinit builds its OSDI paths from PDK
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck_text, folder, name="deck.sp"):
    """Run one deck in its own folder with the kit's .spiceinit; returns stdout."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise kit.KitError(f"kit .spiceinit missing: {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / name
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                                capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck} did not finish in {RUN_LIMIT_S} s") from error
    if result.returncode != 0:
        raise SpiceError(f"{deck} failed ({result.returncode}): {result.stderr[-2000:]}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error"):
            raise SpiceError(f"{deck}: {line.strip()}")
    return result.stdout


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(RuntimeError):
    pass


def read_figures(text, names):
    """The named 'name = number' figures of a run log; every one must be there once."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{name} has no number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise FigureError(f"{name} is not finite: {value}")
        if name in found and found[name] != number:
            raise FigureError(f"{name} printed twice with different values")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"figures missing from the run log: {', '.join(missing)}")
    return found


def error_pct(measured, expected):
    if expected <= 0:
        raise FigureError(f"hand value {expected} is not positive")
    return 100.0 * (measured - expected) / expected


# -----------------------------------------------------------------------------
# Run logs and printing
# -----------------------------------------------------------------------------

def run_log(parser, given):
    """The run log named on the command line, or the one signoff's post step reads."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    parser.error("no run log: give --log or set SIGNOFF_DIR")


def read_log(log):
    if not log.is_file():
        raise FigureError(f"run log missing: {log}")
    return log.read_text(errors="replace")


def print_rows(compute, log):
    """Print the rows that compute reads from a run log; exit status 1 when it cannot."""
    try:
        rows = compute(read_log(log))
    except (FigureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0
