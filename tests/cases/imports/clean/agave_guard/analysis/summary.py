# Deliberate test case for the import check: analysis module
