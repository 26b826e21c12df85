# Deliberate test case for the import check: circuits imports its sibling layout

from agave_guard.layout import draw
