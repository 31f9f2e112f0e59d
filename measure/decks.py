# ----------------------------------------------------------------------------
# decks.py  absolute paths in SPICE decks
# ----------------------------------------------------------------------------

import re

# .lib, .include and .inc lines, and osdi commands, whose path starts at /
ABSOLUTE = re.compile(r'^\s*(\.lib|\.include|\.inc|osdi)\s+"?/', re.IGNORECASE)


def absolute_paths(path):
    """Line numbers and text of the lines of a deck that load a file by an
    absolute path."""
    found = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if ABSOLUTE.match(line):
                found.append((number, line.strip()))
    return found
