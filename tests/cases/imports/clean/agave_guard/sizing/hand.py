# Deliberate test case for the import check: sizing imports the base

from agave_guard import kit
from agave_guard.sizing import primitives
