# =============================================================================
# conftest.py : shared test set-up
# =============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def pytest_configure(config):
    config.addinivalue_line("markers", "simulation: runs a rail clamp bench in ngspice")
