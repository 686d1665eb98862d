#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_hold_bracket.py -- hold bracket case check
# ----------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hold_bracket  # noqa: E402

HEADER = ("pin,edge,data_slew_ns,clock_slew_ns,glitch_hold_ps,hold_at_window_end\n")


def points(rise, fall, flag="0"):
    return (HEADER + f"D,rise,2.5074,0.0186,{rise},{flag}\n" + f"D,fall,2.5074,0.0186,{fall},0\n"
            "D,rise,0.0186,0.0186,-69.63,0\n")


class BracketTest(unittest.TestCase):
    def run_on(self, text, cases=None):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "points.csv")
            path.write_text(text)
            argv = [str(path)]
            if cases is not None:
                case_path = Path(folder, "cases.csv")
                case_path.write_text(cases)
                argv += ["--cases", str(case_path)]
            return hold_bracket.main(argv)

    def test_holds_below_the_bound_pass(self):
        self.assertEqual(self.run_on(points("-319.0", "-420.4")), 0)

    def test_hold_just_past_the_bound_fails_in_either_edge(self):
        self.assertEqual(self.run_on(points("-200.0", "-420.4")), 1)
        self.assertEqual(self.run_on(points("-319.0", "-199.99")), 1)
        self.assertEqual(self.run_on(points("-200.01", "-420.4")), 0)

    def test_failed_or_flagged_hold_fails(self):
        self.assertEqual(self.run_on(points("-", "-420.4")), 1)
        self.assertEqual(self.run_on(points("-319.0", "-420.4", flag="1")), 1)

    def test_missing_point_fails(self):
        self.assertEqual(self.run_on(HEADER + "D,rise,2.5074,0.0186,-319.0,0\n"), 1)

    def test_missing_or_garbled_input_fails(self):
        self.assertEqual(hold_bracket.main(["no/such/points.csv"]), 1)
        self.assertEqual(self.run_on(points("abc", "-420.4")), 1)
        self.assertEqual(self.run_on(points("-319.0", "-420.4"), cases="data_slew_ns\n2.5\n"), 1)
        self.assertEqual(self.run_on(""), 1)


if __name__ == "__main__":
    result = unittest.main(exit=False).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
