# Deliberate test case for the import check: circuits package
