# Deliberate test case for the import check: layout imports lower layers

from agave_guard import sizing
from agave_guard.sizing.hand import kit
