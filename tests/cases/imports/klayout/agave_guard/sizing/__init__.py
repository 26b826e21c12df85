# Deliberate test case for the import check: sizing package
