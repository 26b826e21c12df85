# Deliberate test case for the import check: package root
