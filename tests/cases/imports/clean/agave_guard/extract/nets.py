# Deliberate test case for the import check: extract imports its own package

import klayout.db as db

from agave_guard.extract import ExtractionError
from agave_guard.sizing import hand
