# Deliberate test case for the import check: extract package


class ExtractionError(ValueError):
    pass
