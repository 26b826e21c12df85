# Deliberate test case for the import check: sizing reads GDS through klayout

import klayout.db as db
