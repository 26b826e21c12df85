# Deliberate test case for the import check: module that does not parse

def width(:
    return 1
