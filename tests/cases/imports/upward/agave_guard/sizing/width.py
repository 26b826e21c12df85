# Deliberate test case for the import check: sizing imports analysis, a higher layer

from agave_guard.analysis import report
