# Deliberate test case for the import check: checks imports layer 2

from agave_guard.layout import draw
