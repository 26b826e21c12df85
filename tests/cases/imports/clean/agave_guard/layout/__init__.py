# Deliberate test case for the import check: layout package
