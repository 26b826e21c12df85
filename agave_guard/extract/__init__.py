# =============================================================================
# __init__.py : own extraction of cells Magic cannot extract
# =============================================================================


class ExtractionError(ValueError):
    pass
