# ----------------------------------------------------------------------------
# test_decks.py  committed decks load no file by an absolute path
# ----------------------------------------------------------------------------

import glob
import os
import unittest

from measure.decks import absolute_paths
from tests.temporary_files import temporary_file

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class AbsolutePaths(unittest.TestCase):

    def test_kit_path_is_found(self):
        path = temporary_file(self, 'title\n.lib "/opt/pdk/models/cornerMOSlv.lib" mos_tt\n.end\n')
        self.assertEqual([number for number, _ in absolute_paths(path)], [2])

    def test_include_and_osdi_are_found(self):
        path = temporary_file(self, "title\n.include /home/cells.spice\n.control\nosdi /x/psp103.osdi\n.endc\n")
        self.assertEqual([number for number, _ in absolute_paths(path)], [2, 4])

    def test_relative_and_comment_lines_pass(self):
        path = temporary_file(self, 'title\n* .lib /opt/pdk/x.lib\n.include "ccro_loads.spice"\n.end\n')
        self.assertEqual(absolute_paths(path), [])

    def test_missing_deck_fails(self):
        with self.assertRaises(OSError):
            absolute_paths(os.path.join(ROOT, "benches", "no_such_deck.sp"))

    def test_committed_decks(self):
        decks = sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp")) + glob.glob(os.path.join(ROOT, "benches", "*.spice"))
                       + glob.glob(os.path.join(ROOT, "circuits", "*.spice")))
        self.assertGreater(len(decks), 10)
        for deck in decks:
            with self.subTest(deck=os.path.basename(deck)):
                self.assertEqual(absolute_paths(deck), [])


if __name__ == "__main__":
    unittest.main()
