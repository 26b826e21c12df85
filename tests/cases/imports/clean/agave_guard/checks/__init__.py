# Deliberate test case for the import check: checks package
