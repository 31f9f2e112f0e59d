# ----------------------------------------------------------------------------
# temporary_files.py  temporary input files for the tests
# ----------------------------------------------------------------------------

import os
import tempfile


def temporary_file(test, text):
    """Write text to a file that is removed when the test ends."""
    handle, path = tempfile.mkstemp()
    os.write(handle, text.encode())
    os.close(handle)
    test.addCleanup(os.remove, path)
    return path
