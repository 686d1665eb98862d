#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_plots.py -- comparison reader and histogram drawing of plots.py
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plots  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "plots", "comparison.csv")


def plot_python():
    # The interpreter that make plots uses, the one with matplotlib
    with open(os.path.join(ROOT, "Makefile"), encoding="utf-8") as handle:
        found = re.search(r"^PYTHON\s*:?=\s*(\S+)", handle.read(), re.MULTILINE)
    if not found:
        raise AssertionError("Makefile names no PYTHON")
    return found.group(1)


class Edited:
    """Temporary copy of the case file with its text changed."""

    def __init__(self, change):
        with open(CASE, encoding="utf-8") as handle:
            self.text = change(handle.read())

    def __enter__(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False, encoding="utf-8")
        handle.write(self.text)
        handle.close()
        self.path = handle.name
        return self.path

    def __exit__(self, *_):
        os.unlink(self.path)


def drop_column(text, name):
    lines = [line.split(",") for line in text.splitlines()]
    index = lines[0].index(name)
    return "\n".join(",".join(fields[:index] + fields[index + 1:]) for fields in lines) + "\n"


class ComparisonReader(unittest.TestCase):
    def test_good_case(self):
        rows = plots.read_comparison(CASE)
        self.assertEqual(len(rows), 32)
        groups = plots.error_groups(rows)
        self.assertEqual(list(groups)[0], ("min_dq", "setup", "rise_constraint"))
        self.assertEqual(len(groups), 8)
        self.assertEqual(sum(len(values) for values in groups.values()), 24)
        failed = [row for row in rows if row["value_ps"] is None]
        self.assertEqual(len(failed), 1)
        self.assertIsNone(failed[0]["implied_clock_to_q_ps"])

    def test_missing_file(self):
        with self.assertRaisesRegex(plots.PlotError, "cannot read"):
            plots.read_comparison(os.path.join(ROOT, "tests", "cases", "plots", "absent.csv"))

    def test_garbled_number(self):
        with Edited(lambda text: text.replace("-22.586", "-22.5.86", 1)) as path:
            with self.assertRaisesRegex(plots.PlotError, r":2: error_ps '-22.5.86' is not a number"):
                plots.read_comparison(path)

    def test_not_finite(self):
        with Edited(lambda text: text.replace("-22.586", "nan", 1)) as path:
            with self.assertRaisesRegex(plots.PlotError, "not finite"):
                plots.read_comparison(path)

    def test_missing_column(self):
        with Edited(lambda text: drop_column(text, "error_ps")) as path:
            with self.assertRaisesRegex(plots.PlotError, "missing column error_ps"):
                plots.read_comparison(path)

    def test_unknown_criterion(self):
        with Edited(lambda text: text.replace(",glitch,hold,", ",glitch95,hold,", 1)) as path:
            with self.assertRaisesRegex(plots.PlotError, "unknown criterion 'glitch95'"):
                plots.read_comparison(path)

    def test_criterion_without_that_constraint(self):
        with Edited(lambda text: text.replace(",min_dq,setup,", ",min_dq,hold,", 1)) as path:
            with self.assertRaisesRegex(plots.PlotError, "no hold constraint"):
                plots.read_comparison(path)

    def test_short_row(self):
        with Edited(lambda text: text.replace(",-22.586,-19.06", ",-22.586", 1)) as path:
            with self.assertRaisesRegex(plots.PlotError, "13 fields"):
                plots.read_comparison(path)

    def test_error_without_shipped_value(self):
        with Edited(lambda text: text.replace(",118.492,", ",-,", 1)) as path:
            with self.assertRaisesRegex(plots.PlotError, "without both"):
                plots.read_comparison(path)

    def test_repeated_row(self):
        with Edited(lambda text: text + text.splitlines()[1] + "\n") as path:
            with self.assertRaisesRegex(plots.PlotError, "second row"):
                plots.read_comparison(path)

    def test_header_only(self):
        with Edited(lambda text: text.splitlines()[0] + "\n") as path:
            with self.assertRaisesRegex(plots.PlotError, "no rows"):
                plots.read_comparison(path)

    def test_no_error_values(self):
        rows = [row for row in plots.read_comparison(CASE) if row["error_ps"] is None]
        with self.assertRaisesRegex(plots.PlotError, "no row has an error"):
            plots.error_groups(rows)

    def test_median_either_order(self):
        self.assertEqual(plots.median([3.0, -1.0, 2.0, 10.0]), 2.5)
        self.assertEqual(plots.median([10.0, 2.0, -1.0, 3.0]), 2.5)
        self.assertEqual(plots.median([5.0, -4.0, 1.0]), 1.0)


class RunReaders(unittest.TestCase):
    POINT = ("tccq_ps = 237.176\nboundary_ps = 94.410\nboundary_ok = 1\nboundary_at_window_end = 0\n"
             "setup_ps = 117.074\nsetup_ok = 1\nsetup_at_window_end = 0\ntpcq_ps = 258.009\n"
             "hold_ps = -69.632\nhold_ok = 1\nhold_at_window_end = 0\n"
             "pushout_setup_ps = 115.003\npushout_setup_ok = 1\npushout_setup_at_window_end = 0\n"
             "pushout_setup_clock_to_q_ps = 260.223\npushout_hold_ps = -48.631\npushout_hold_ok = 1\n"
             "pushout_hold_at_window_end = 1\nruns = 90\n")

    def test_point(self):
        point = plots.read_point(self.POINT)
        self.assertEqual(point["setup_ps"], 117.074)
        self.assertTrue(point["pushout_hold_at_window_end"])
        self.assertFalse(point["setup_at_window_end"])

    def test_point_missing_field(self):
        with self.assertRaisesRegex(plots.PlotError, "no tpcq_ps"):
            plots.read_point(self.POINT.replace("tpcq_ps = 258.009\n", ""))

    def test_point_failed_search(self):
        with self.assertRaisesRegex(plots.PlotError, "pushout_setup search"):
            plots.read_point(self.POINT.replace("pushout_setup_ok = 1", "pushout_setup_ok = 0"))

    def test_point_unparsed_line(self):
        with self.assertRaisesRegex(plots.PlotError, "unparsed"):
            plots.read_point(self.POINT + "warning: something\n")

    def curve(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as handle:
            handle.write(text)
        try:
            return plots.read_curve(handle.name)
        finally:
            os.unlink(handle.name)

    def test_curve(self):
        samples = self.curve("setup_ps,captured,clock_to_q_ps,data_to_q_ps\n"
                             "80.0,0,none,none\n95.0,1,383.6,478.6\n")
        self.assertEqual(samples, [(80.0, None, None), (95.0, 383.6, 478.6)])

    def test_empty_curve(self):
        with self.assertRaisesRegex(plots.PlotError, "empty curve"):
            self.curve("setup_ps,captured,clock_to_q_ps,data_to_q_ps\n")

    def test_curve_without_capture(self):
        with self.assertRaisesRegex(plots.PlotError, "no offset"):
            self.curve("setup_ps,captured,clock_to_q_ps,data_to_q_ps\n80.0,0,none,none\n")

    def test_curve_garbled_capture(self):
        with self.assertRaisesRegex(plots.PlotError, "garbled"):
            self.curve("setup_ps,captured,clock_to_q_ps,data_to_q_ps\n80.0,0,250.0,none\n")

    def test_wave_time_order(self):
        with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as handle:
            handle.write("time_ps,clock_v,data_v,q_v\n0,0,0,0\n0,0,0,0\n")
        try:
            with self.assertRaisesRegex(plots.PlotError, "does not increase"):
                plots.read_wave(handle.name)
        finally:
            os.unlink(handle.name)

    def test_last_crossing(self):
        time = [0.0, 10.0, 20.0, 30.0, 40.0]
        value = [1.0, 0.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(plots.last_crossing(time, value, 0.5), 25.0)
        self.assertIsNone(plots.last_crossing(time, [0.0] * 5, 0.5))


class Drawing(unittest.TestCase):
    def test_histograms_end_to_end(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [plot_python(), os.path.join(ROOT, "tools", "plots.py"), "--histograms-only",
                 "--comparison", CASE, "--out", folder],
                capture_output=True, text=True, timeout=300)
            self.assertEqual(result.returncode, 0, result.stderr)
            path = os.path.join(folder, "histograms.png")
            self.assertTrue(os.path.isfile(path))
            self.assertGreater(os.path.getsize(path), 1000)
            with open(path, "rb") as handle:
                self.assertEqual(handle.read(8), b"\x89PNG\r\n\x1a\n")

    def test_missing_comparison_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [plot_python(), os.path.join(ROOT, "tools", "plots.py"), "--histograms-only",
                 "--comparison", os.path.join(folder, "absent.csv"), "--out", folder],
                capture_output=True, text=True, timeout=300)
            self.assertEqual(result.returncode, 1)
            self.assertIn("cannot read", result.stderr)
            self.assertFalse(os.path.exists(os.path.join(folder, "histograms.png")))


if __name__ == "__main__":
    unittest.main()
