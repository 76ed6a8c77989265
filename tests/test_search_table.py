# ------------------------------------------------------------------------------------------------
# test_search_table.py
# Known answers and bad inputs for the search table
# ------------------------------------------------------------------------------------------------
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import search_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "search_table"


class SearchTable(unittest.TestCase):
    def test_known_answer(self):
        rows, decisions = search_table.table(CASES / "good" / "cal", CASES / "good" / "sweep")
        self.assertEqual(rows[0], ("s1", 33, 0.15, 33, 0.15))
        step = (0.9 - -1.4) / 3
        self.assertIn(("s1", 5, 32, -0.7, 1, step), decisions)
        self.assertIn(("s1", 0, 33, 0.15, 1, step), decisions)
        # trial 48 lies outside the sweep, so it has no decision row
        self.assertNotIn(48, [d[2] for d in decisions if d[0] == "s1"])

    def test_best_in_both_orders(self):
        rows, _ = search_table.table(CASES / "good" / "cal", CASES / "good" / "sweep")
        # s1: the smallest offset comes after larger ones; s2: it comes first
        self.assertEqual(rows[0][3], 33)
        self.assertEqual(rows[1][3], 30)
        self.assertAlmostEqual(rows[1][4], 0.1)

    def test_by_bit_counts_decisions_against_the_half_step(self):
        # step 1 mV: offset 0.2 kept is right, 0.7 kept is wrong, 0.7 cleared is right
        decisions = [("a", 0, 33, 0.2, 1, 1.0), ("b", 0, 33, 0.7, 1, 1.0),
                     ("c", 0, 33, 0.7, 0, 1.0), ("d", 0, 33, 3.0, 1, 1.0)]
        self.assertEqual(search_table.by_bit(decisions)[-1], (0, 3, 1))
        self.assertEqual(search_table.by_bit(decisions)[0], (5, 0, 0))

    def test_decision_point_known_answer(self):
        # step 2 mV: kept at 0.1, 0.3 and 0.8 step, cleared at 0.6 and 0.9; a threshold of 0.45
        # or 0.85 step leaves one decision on the wrong side, so the point is 0.65
        decisions = [("a", 0, 33, 0.2, 1, 2.0), ("b", 0, 33, 0.6, 1, 2.0),
                     ("c", 1, 34, 1.2, 0, 2.0), ("d", 1, 34, 1.8, 0, 2.0),
                     ("e", 2, 36, 1.6, 1, 2.0), ("f", 2, 36, -3.0, 0, 2.0)]
        point, wrong, kept, cleared = search_table.decision_point(decisions)
        self.assertAlmostEqual(point, 0.65)
        self.assertEqual(wrong, 1)
        self.assertAlmostEqual(kept, 0.8)
        self.assertAlmostEqual(cleared, 0.6)

    def test_decision_point_needs_both_kinds(self):
        with self.assertRaises(ValueError):
            search_table.decision_point([("a", 0, 33, 0.2, 1, 1.0), ("b", 0, 33, -0.4, 1, 1.0)])

    def test_trials_of_a_code(self):
        self.assertEqual(search_table.trials(33),
                         [(5, 32, 1), (4, 48, 0), (3, 40, 0), (2, 36, 0), (1, 34, 0), (0, 33, 1)])
        self.assertEqual(search_table.trials(30)[0], (5, 32, 0))

    def test_missing_sweep_fails(self):
        with self.assertRaises(ValueError):
            search_table.table(CASES / "missing" / "cal", CASES / "missing" / "sweep")

    def test_garbled_code_fails(self):
        with self.assertRaises(ValueError):
            search_table.table(CASES / "garbled" / "cal", CASES / "garbled" / "sweep")

    def test_empty_folder_fails(self):
        with self.assertRaises(ValueError):
            search_table.table(CASES / "missing" / "sweep", CASES / "good" / "sweep")


if __name__ == "__main__":
    unittest.main()
