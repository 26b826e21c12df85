# Deliberate test case for the import check: analysis package
