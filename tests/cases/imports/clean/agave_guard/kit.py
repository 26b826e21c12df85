# Deliberate test case for the import check: base module

