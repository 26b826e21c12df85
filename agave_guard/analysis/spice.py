# =============================================================================
# spice.py : runs an ngspice deck on the kit's models
# =============================================================================

import os
import shutil
import subprocess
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
