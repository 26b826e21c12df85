# Deliberate test case for the import check: imported module
