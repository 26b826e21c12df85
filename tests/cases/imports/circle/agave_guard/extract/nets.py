# Deliberate test case for the import check: nets and probe import each other

from agave_guard.extract import probe
