# Deliberate test case for the import check: sizing package

from agave_guard import kit
