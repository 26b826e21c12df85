# Deliberate test case for the import check: import hidden inside a function


def width():
    from agave_guard import kit
    return kit
