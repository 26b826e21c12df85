# =============================================================================
# spice.py : ngspice runner and strict figure reader
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal, InvalidOperation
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


def print_table(rows, words=()):
    """Print each row as name = value, then the lines of words."""
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    for line in words:
        print(line)


def print_rows(compute, log):
    """Print the rows that compute reads from a run log; exit status 1 when it cannot."""
    try:
        rows = compute(read_log(log))
    except (FigureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_table(rows)
    return 0


# -----------------------------------------------------------------------------
# Numbers
# -----------------------------------------------------------------------------

# longest first, so that meg and mil are not read as milli
SCALES = [
    ("meg", Decimal("1e6")),
    ("mil", Decimal("25.4e-6")),
    ("t",   Decimal("1e12")),
    ("g",   Decimal("1e9")),
    ("k",   Decimal("1e3")),
    ("m",   Decimal("1e-3")),
    ("u",   Decimal("1e-6")),
    ("µ",   Decimal("1e-6")),
    ("n",   Decimal("1e-9")),
    ("p",   Decimal("1e-12")),
    ("f",   Decimal("1e-15")),
]

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(.*)", re.IGNORECASE)


class NumberError(ValueError):
    pass


def number(text, where="value"):
    """A SPICE number with an optional scale suffix, in base units."""
    bare = text.strip()
    if len(bare) >= 2 and bare[0] == bare[-1] and bare[0] in "'\"":
        bare = bare[1:-1].strip()
    elif bare.startswith("{") and bare.endswith("}"):
        bare = bare[1:-1].strip()

    match = NUMBER.fullmatch(bare)
    if not match:
        raise NumberError(f"{where}: {text!r} is not a number")
    mantissa, suffix = match.groups()

    # Trailing letters after a scale are ignored by SPICE, so 3.75meters reads as
    # 3.75 milli. Any suffix other than one bare scale is refused here instead.
    scale = Decimal(1)
    if suffix:
        for letters, factor in SCALES:
            if suffix.lower() == letters:
                scale = factor
                break
        else:
            raise NumberError(f"{where}: {text!r} has an unknown scale {suffix!r}")

    try:
        return float(Decimal(mantissa) * scale)
    except InvalidOperation as error:
        raise NumberError(f"{where}: {text!r} is not a number") from error
