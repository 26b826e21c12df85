# Deliberate test case for the import check: analysis imports every lower layer

import agave_guard.checks.drc
from agave_guard.extract import nets
from . import summary
