#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_unseen.py -- parsing and comparison tests of the unseen-point gate
# ----------------------------------------------------------------------------
import concurrent.futures
import contextlib
import io
import json
import os
import sys
import tempfile
import unittest
from decimal import Decimal as D
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import unseen  # noqa: E402

ROOT    = Path(__file__).resolve().parents[2]
GARBLED = ROOT / "tests" / "cases" / "sta" / "garbled.lib"
KIT_LIB = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
               "sg13g2_stdcell_typ_1p20V_25C.lib")

# Full library grids (ns, pF)
CONSTRAINT_GRID = [D("0.0186"), D("0.0739"), D("0.1293"), D("0.1846"), D("0.3505"), D("0.51636"),
                   D("1.263"), D("2.5074")]
EARLIER_GRID    = [D("0.0186"), D("0.1846"), D("0.3505"), D("0.51636"), D("1.263"), D("2.5074")]
DELAY_SLEWS     = [D("0.0186"), D("0.0966"), D("0.174"), D("0.3294"), D("0.6408"),
                   D("1.263"), D("2.5074")]
DELAY_LOADS     = [D("0.001"), D("0.0085"), D("0.016"), D("0.0234"), D("0.039"), D("0.0648"),
                   D("0.108"), D("0.18"), D("0.3")]
SHIPPED_LOADS   = [D("0.001"), D("0.0234"), D("0.039"), D("0.0648"), D("0.108"), D("0.18"),
                   D("0.3")]

CONSTRAINT_TEXT = """\
data_slew_ns,clock_slew_ns,edge
0.1016,0.0186,rise
0.0186,0.1016,fall
"""

DELAY_TEXT = """\
slew_ns,load_pf
0.0576,0.0648
0.3294,0.0122
"""

POINT_VALUES = """\
data_slew_ns = 0.1016
clock_slew_ns = 0.0186
edge = rise
tccq_ps = 237.077
boundary_ps = 126.551
boundary_ok = 1
boundary_at_window_end = 0
boundary_runs = 13
setup_ps = 149.016
setup_ok = 1
setup_at_window_end = 0
setup_runs = 26
tpcq_ps = 258.053
hold_ps = -102.369
hold_ok = 1
hold_at_window_end = 0
hold_runs = 26
hold_clock_to_q_ps = 419.735
runs = 68
"""

DELAY_VALUES = """\
Q_cell_rise_ps = 378.500
Q_rise_transition_ps = 267.406
Q_cell_fall_ps = 323.772
Q_fall_transition_ps = 200.140
Q_N_cell_rise_ps = 337.718
Q_N_rise_transition_ps = 269.756
Q_N_cell_fall_ps = 341.905
Q_N_fall_transition_ps = 210.991
"""

STA_CONSTRAINTS = """\
point 0.1016 0.0186 setup_rise 0.1302126646 setup_fall 0.1391555071 hold_rise -0.07796800882 hold_fall -0.06480805576
point 0.0186 0.1016 setup_rise 0.1119614691 setup_fall 0.1135076433 hold_rise -0.06543656439 hold_fall -0.04391682148
"""

STA_DELAYS = """\
delay Q 0.0576 0.0648 cell_rise 0.3779384792 cell_fall 0.3232809901 rise_transition 0.2673790157 fall_transition 0.2001335025
delay Q_N 0.0576 0.0648 cell_rise 0.3371789753 cell_fall 0.3413704932 rise_transition 0.2697319984 fall_transition 0.2110925168
delay Q 0.3294 0.0122 cell_rise 0.3141664863 cell_fall 0.2865789831 rise_transition 0.06148204952 fall_transition 0.04772570357
delay Q_N 0.3294 0.0122 cell_rise 0.2623980045 cell_fall 0.2815074921 rise_transition 0.0685210973 fall_transition 0.06697909534
"""


def replaced(text, name, raw):
    return "".join(f"{name} = {raw}\n" if line.split(" = ")[0] == name else line + "\n"
                   for line in text.splitlines())


def verdict(criterion, direct, sta):
    return unseen.judge(unseen.Figure(criterion, "name", "point", D(direct), D(sta)))


def finished(value=None, error=None):
    future = concurrent.futures.Future()
    if error:
        future.set_exception(unseen.GateError(error))
    else:
        future.set_result(value)
    return future


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
class ConstraintBoundTest(unittest.TestCase):
    def test_error_at_bound_passes(self):
        for criterion in ("min_dq", "glitch"):
            for direct, sta in (("135.0", "130.0"), ("125.0", "130.0")):
                with self.subTest(criterion=criterion, direct=direct):
                    result = verdict(criterion, direct, sta)
                    self.assertTrue(result.passed)
                    self.assertEqual(abs(result.error), D("5.0"))

    def test_error_past_bound_fails(self):
        for criterion in ("min_dq", "glitch"):
            for direct, sta in (("135.01", "130.0"), ("124.99", "130.0")):
                with self.subTest(criterion=criterion, direct=direct):
                    self.assertFalse(verdict(criterion, direct, sta).passed)

    def test_bound_does_not_scale_with_value(self):
        self.assertFalse(verdict("min_dq", "1005.01", "1000.0").passed)
        self.assertTrue(verdict("glitch", "-1005.0", "-1000.0").passed)


class DelayBoundTest(unittest.TestCase):
    def test_floor_governs_small_values(self):
        self.assertEqual(unseen.delay_bound(D("30")), D("2"))
        self.assertTrue(verdict("delay", "30.0", "28.0").passed)
        self.assertTrue(verdict("delay", "30.0", "32.0").passed)
        self.assertFalse(verdict("delay", "30.0", "27.99").passed)
        self.assertFalse(verdict("delay", "30.0", "32.01").passed)

    def test_floor_passes_more_than_five_percent(self):
        result = verdict("delay", "30.0", "28.1")
        self.assertTrue(result.passed)
        self.assertGreater(result.percent, 5)

    def test_share_governs_large_values(self):
        self.assertEqual(unseen.delay_bound(D("400")), D("20"))
        self.assertTrue(verdict("delay", "400.0", "380.0").passed)
        self.assertTrue(verdict("delay", "400.0", "420.0").passed)
        self.assertFalse(verdict("delay", "400.0", "379.99").passed)
        self.assertFalse(verdict("delay", "400.0", "420.01").passed)

    def test_bound_follows_direct_value(self):
        # 5 % of the direct 400 ps, not of OpenSTA's 420 ps
        self.assertFalse(verdict("delay", "400.0", "420.5").passed)

    def test_non_positive_direct_value_fails(self):
        self.assertFalse(verdict("delay", "0", "0.5").passed)
        self.assertFalse(verdict("delay", "-1.0", "-1.0").passed)


# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------
class WorstTest(unittest.TestCase):
    def test_greatest_magnitude_in_both_orders(self):
        self.assertEqual(unseen.worst([D("1.5"), D("3.25")]), D("3.25"))
        self.assertEqual(unseen.worst([D("3.25"), D("1.5")]), D("3.25"))
        self.assertEqual(unseen.worst([D("-4"), D("3")]), D("4"))
        self.assertEqual(unseen.worst([D("3"), D("-4")]), D("4"))

    def test_empty_list_has_no_worst(self):
        self.assertIsNone(unseen.worst([]))

    def report_of(self, figures):
        out = io.StringIO()
        counts = unseen.report(figures, out)
        return counts, out.getvalue().splitlines()

    def test_worst_lines_in_both_orders(self):
        small = unseen.Figure("min_dq", "setup_rise", "a", D("101"), D("100"))
        large = unseen.Figure("min_dq", "setup_rise", "b", D("97"), D("100"))
        hold_small = unseen.Figure("glitch", "hold_rise", "a", D("-50"), D("-50.5"))
        hold_large = unseen.Figure("glitch", "hold_rise", "b", D("-52"), D("-50"))
        delay_small = unseen.Figure("delay", "Q_cell_rise", "a", D("200"), D("199"))
        delay_large = unseen.Figure("delay", "Q_cell_rise", "b", D("100"), D("98"))
        for figures in ([small, large, hold_small, hold_large, delay_small, delay_large],
                        [large, small, hold_large, hold_small, delay_large, delay_small]):
            (passed, failed), lines = self.report_of(figures)
            self.assertIn("worst min_dq 3.000 ps", lines)
            self.assertIn("worst glitch 2.000 ps", lines)
            self.assertIn("worst delay 2.000 %", lines)
            self.assertEqual((passed, failed), (6, 0))
            self.assertEqual(lines[-1], "6 passed, 0 failed")

    def test_figure_without_value_is_counted(self):
        good = unseen.Figure("min_dq", "setup_rise", "a", D("101"), D("100"))
        lost = unseen.Figure("min_dq", "setup_rise", "b", problem="slipcq exit 1")
        (passed, failed), lines = self.report_of([good, lost])
        self.assertEqual((passed, failed), (1, 1))
        self.assertIn("worst min_dq 1.000 ps (1 of 2 figures without a value)", lines)
        self.assertIn("worst glitch - ps", lines)


# ----------------------------------------------------------------------------
# Failed and flagged direct values
# ----------------------------------------------------------------------------
class DirectValueTest(unittest.TestCase):
    def values(self, text=POINT_VALUES):
        return unseen.parse_values(text, "slipcq point")

    def test_good_search_values(self):
        values = self.values()
        self.assertEqual(unseen.search_value(values, "setup"), D("149.016"))
        self.assertEqual(unseen.search_value(values, "hold"), D("-102.369"))

    def test_flagged_search_fails(self):
        for search in ("setup", "hold"):
            values = self.values(replaced(POINT_VALUES, f"{search}_at_window_end", "1"))
            with self.subTest(search=search), self.assertRaisesRegex(unseen.GateError,
                                                                     "window end"):
                unseen.search_value(values, search)

    def test_failed_search_fails(self):
        values = self.values(replaced(POINT_VALUES, "setup_ok", "0"))
        with self.assertRaisesRegex(unseen.GateError, "failed"):
            unseen.search_value(values, "setup")

    def test_garbled_flag_fails(self):
        for name, raw in (("hold_ok", "yes"), ("hold_at_window_end", "2")):
            values = self.values(replaced(POINT_VALUES, name, raw))
            with self.subTest(name=name), self.assertRaises(unseen.GateError):
                unseen.search_value(values, "hold")

    def test_missing_search_fields_fail(self):
        for name in ("setup_ps", "setup_ok", "setup_at_window_end"):
            text = "".join(line + "\n" for line in POINT_VALUES.splitlines()
                           if not line.startswith(name + " "))
            with self.subTest(name=name), self.assertRaises(unseen.GateError):
                unseen.search_value(self.values(text), "setup")

    def test_garbled_search_value_fails(self):
        values = self.values(replaced(POINT_VALUES, "setup_ps", "nan"))
        with self.assertRaises(unseen.GateError):
            unseen.search_value(values, "setup")

    def test_flagged_figure_fails_inside_bound(self):
        futures = [finished({"setup": "setup search at window end", "hold": D("-50")})]
        sta = finished([{"setup_rise": D("100"), "setup_fall": D("100"),
                         "hold_rise": D("-50"), "hold_fall": D("-50")}])
        point = unseen.ConstraintPoint(D("0.1016"), D("0.0186"), "rise")
        figures = unseen.constraint_figures([point], futures, sta)
        verdicts = {figure.name: unseen.judge(figure) for figure in figures}
        self.assertFalse(verdicts["setup_rise"].passed)
        self.assertIn("window end", verdicts["setup_rise"].problem)
        self.assertTrue(verdicts["hold_rise"].passed)

    def test_failed_run_fails_every_figure(self):
        point = unseen.ConstraintPoint(D("0.1016"), D("0.0186"), "fall")
        sta = finished([{"setup_rise": D("100"), "setup_fall": D("100"),
                         "hold_rise": D("-50"), "hold_fall": D("-50")}])
        figures = unseen.constraint_figures([point], [finished(error="slipcq exit 1")], sta)
        self.assertEqual([figure.name for figure in figures], ["setup_fall", "hold_fall"])
        self.assertFalse(any(unseen.judge(figure).passed for figure in figures))

        delay_point = unseen.DelayPoint(D("0.0576"), D("0.0648"))
        sta_delays = finished(unseen.parse_sta_delays(STA_DELAYS, [delay_point,
                              unseen.DelayPoint(D("0.3294"), D("0.0122"))])[:1])
        figures = unseen.delay_figures([delay_point], [finished(error="slipcq exit 1")],
                                       sta_delays)
        self.assertEqual(len(figures), 8)
        self.assertFalse(any(unseen.judge(figure).passed for figure in figures))

    def test_failed_sta_run_fails_every_figure(self):
        point = unseen.ConstraintPoint(D("0.1016"), D("0.0186"), "rise")
        direct = finished({"setup": D("100"), "hold": D("-50")})
        figures = unseen.constraint_figures([point], [direct],
                                            finished(error="OpenSTA exit 1"))
        self.assertFalse(any(unseen.judge(figure).passed for figure in figures))

    def test_missing_value_fails(self):
        self.assertFalse(unseen.judge(unseen.Figure("delay", "n", "p", D("10"), None)).passed)
        self.assertFalse(unseen.judge(unseen.Figure("min_dq", "n", "p", None, D("10"))).passed)


# ----------------------------------------------------------------------------
# slipcq output
# ----------------------------------------------------------------------------
class SlipcqOutputTest(unittest.TestCase):
    def test_garbled_line_fails(self):
        for line in ("setup_ps: 149.016", "setup_ps = 149.016 ps", "Segmentation fault"):
            with self.subTest(line=line), self.assertRaises(unseen.GateError):
                unseen.parse_values(POINT_VALUES + line + "\n", "slipcq point")

    def test_name_given_twice_fails(self):
        with self.assertRaises(unseen.GateError):
            unseen.parse_values(POINT_VALUES + "setup_ps = 1.0\n", "slipcq point")

    def test_echo_must_match_point(self):
        values = unseen.parse_values(POINT_VALUES, "slipcq point")
        unseen.check_echo(values, unseen.ConstraintPoint(D("0.1016"), D("0.0186"), "rise"))
        for point in (unseen.ConstraintPoint(D("0.1017"), D("0.0186"), "rise"),
                      unseen.ConstraintPoint(D("0.1016"), D("0.0187"), "rise"),
                      unseen.ConstraintPoint(D("0.1016"), D("0.0186"), "fall")):
            with self.subTest(point=point.label()), self.assertRaises(unseen.GateError):
                unseen.check_echo(values, point)

    def test_delay_values(self):
        found = unseen.delay_values(unseen.parse_values(DELAY_VALUES, "slipcq delay"))
        self.assertEqual(len(found), 8)
        self.assertEqual(found[("Q_N", "fall_transition")], D("210.991"))

    def test_delay_value_missing_or_unknown_fails(self):
        missing = "".join(line + "\n" for line in DELAY_VALUES.splitlines()
                          if not line.startswith("Q_N_cell_fall_ps"))
        extra = DELAY_VALUES + "Q_cell_lift_ps = 3.0\n"
        for text in (missing, extra, ""):
            with self.assertRaises(unseen.GateError):
                unseen.delay_values(unseen.parse_values(text, "slipcq delay"))


# ----------------------------------------------------------------------------
# OpenSTA output
# ----------------------------------------------------------------------------
class StaOutputTest(unittest.TestCase):
    CONSTRAINT_POINTS = [unseen.ConstraintPoint(D("0.1016"), D("0.0186"), "rise"),
                         unseen.ConstraintPoint(D("0.0186"), D("0.1016"), "fall")]
    DELAY_POINTS = [unseen.DelayPoint(D("0.0576"), D("0.0648")),
                    unseen.DelayPoint(D("0.3294"), D("0.0122"))]

    def test_constraints_in_ps(self):
        found = unseen.parse_sta_constraints(STA_CONSTRAINTS, self.CONSTRAINT_POINTS)
        self.assertEqual(found[0]["setup_rise"], D("130.2126646"))
        self.assertEqual(found[1]["hold_fall"], D("-43.91682148"))

    def test_delays_in_ps(self):
        found = unseen.parse_sta_delays(STA_DELAYS, self.DELAY_POINTS)
        self.assertEqual(found[1][("Q_N", "fall_transition")], D("66.97909534"))

    def test_garbled_constraint_output_fails(self):
        lines = STA_CONSTRAINTS.splitlines()
        cases = [
            lines[0],
            STA_CONSTRAINTS + lines[0] + "\n",
            STA_CONSTRAINTS.replace("hold_fall -0.06480805576", ""),
            STA_CONSTRAINTS.replace("0.1391555071", "nan"),
            STA_CONSTRAINTS.replace("setup_fall", "setup_flat"),
            "\n".join(reversed(lines)),
            "",
        ]
        for text in cases:
            with self.subTest(text=text), self.assertRaises(unseen.GateError):
                unseen.parse_sta_constraints(text, self.CONSTRAINT_POINTS)

    def test_garbled_delay_output_fails(self):
        lines = STA_DELAYS.splitlines()
        cases = [
            "\n".join(lines[:3]),
            "\n".join([lines[1], lines[0]] + lines[2:]),
            STA_DELAYS.replace("0.0122", "0.0123"),
            STA_DELAYS.replace("fall_transition 0.2001335025", "fall_transition"),
        ]
        for text in cases:
            with self.subTest(text=text), self.assertRaises(unseen.GateError):
                unseen.parse_sta_delays(text, self.DELAY_POINTS)


# ----------------------------------------------------------------------------
# Point files
# ----------------------------------------------------------------------------
class PointFileTest(unittest.TestCase):
    def test_good_files_parse(self):
        points = unseen.parse_constraint_cases(CONSTRAINT_TEXT)
        self.assertEqual([(p.data, p.clock, p.edge) for p in points],
                         [(D("0.1016"), D("0.0186"), "rise"), (D("0.0186"), D("0.1016"), "fall")])
        points = unseen.parse_delay_cases(DELAY_TEXT)
        self.assertEqual([(p.slew, p.load) for p in points],
                         [(D("0.0576"), D("0.0648")), (D("0.3294"), D("0.0122"))])

    def test_garbled_line_fails(self):
        for line in ("0.1016;0.0186;rise", "fast,0.0186,rise", "0.1016,0.0186,rise,",
                     "0.1016,,rise", "0.1016,inf,rise"):
            with self.subTest(line=line), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(CONSTRAINT_TEXT + line + "\n")
        for line in ("0.0576 0.0648", "0.0576,0.0648,0.1", "0.0576,nan"):
            with self.subTest(line=line), self.assertRaises(unseen.GateError):
                unseen.parse_delay_cases(DELAY_TEXT + line + "\n")

    def test_missing_column_fails(self):
        cases = [
            CONSTRAINT_TEXT + "0.1016,rise\n",
            CONSTRAINT_TEXT.replace("clock_slew_ns,", ""),
            CONSTRAINT_TEXT.replace(",edge", ""),
        ]
        for text in cases:
            with self.subTest(text=text), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(text)
        with self.assertRaises(unseen.GateError):
            unseen.parse_delay_cases(DELAY_TEXT + "0.0576\n")
        with self.assertRaises(unseen.GateError):
            unseen.parse_delay_cases(DELAY_TEXT.replace(",load_pf", ""))

    def test_unknown_edge_fails(self):
        for edge in ("both", "Rise", ""):
            with self.subTest(edge=edge), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(CONSTRAINT_TEXT + f"0.2,0.2,{edge}\n")

    def test_non_positive_slew_or_load_fails(self):
        for line in ("0,0.0186,rise", "0.1016,-0.0186,rise"):
            with self.subTest(line=line), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(CONSTRAINT_TEXT + line + "\n")
        with self.assertRaises(unseen.GateError):
            unseen.parse_delay_cases(DELAY_TEXT + "0.0576,0\n")

    def test_empty_blank_or_repeated_fails(self):
        cases = ["", "data_slew_ns,clock_slew_ns,edge\n",
                 CONSTRAINT_TEXT + "\n0.2,0.2,rise\n",
                 CONSTRAINT_TEXT + "0.1016,0.0186,rise\n"]
        for text in cases:
            with self.subTest(text=text), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(text)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(unseen.GateError):
                unseen.read_text(Path(folder) / "absent.csv", "points")


# ----------------------------------------------------------------------------
# Placement of the fixed points
# ----------------------------------------------------------------------------
def interval_of(axis, x):
    """Index of the interval holding x strictly inside, None on a knot or
    outside the axis."""
    for index, (low, high) in enumerate(zip(axis, axis[1:])):
        if low < x < high:
            return index
    return None


def middle(axis, index):
    return (axis[index] + axis[index + 1]) / 2


class PlacementTest(unittest.TestCase):
    def test_constraint_points(self):
        points = unseen.parse_constraint_cases(unseen.CONSTRAINT_CASES.read_text())
        self.assertEqual(len(points), 5)
        first, second, last, fourth, fifth = points

        # The first two were the first interval's middles of the earlier
        # grid, where the falling setup missed; they stay, off the grid
        self.assertEqual(first.data, middle(EARLIER_GRID, 0))
        self.assertEqual(second.clock, middle(EARLIER_GRID, 0))
        self.assertNotIn(first.data, CONSTRAINT_GRID)
        self.assertNotIn(second.clock, CONSTRAINT_GRID)
        self.assertIn(first.clock, CONSTRAINT_GRID)
        self.assertIn(second.data, CONSTRAINT_GRID)
        self.assertEqual(fourth.data, middle(CONSTRAINT_GRID, 0))
        self.assertIn(fourth.clock, CONSTRAINT_GRID)
        self.assertIn(fifth.data, CONSTRAINT_GRID)
        self.assertEqual(fifth.clock, middle(CONSTRAINT_GRID, 0))
        last_interval = len(CONSTRAINT_GRID) - 2
        self.assertEqual(last.data, middle(CONSTRAINT_GRID, last_interval))
        self.assertEqual(last.clock, middle(CONSTRAINT_GRID, last_interval))
        self.assertEqual({point.edge for point in points}, {"rise", "fall"})

    def test_delay_points(self):
        points = unseen.parse_delay_cases(unseen.DELAY_CASES.read_text())
        self.assertEqual(len(points), 4)
        first, second, last, fourth = points
        self.assertEqual(first.slew, middle(DELAY_SLEWS, 0))
        self.assertIn(first.load, DELAY_LOADS)
        self.assertIn(second.slew, DELAY_SLEWS)

        # The middle of the shipped first load interval, which missed there,
        # stays off the refined grid
        self.assertEqual(second.load, middle(SHIPPED_LOADS, 0))
        self.assertNotIn(second.load, DELAY_LOADS)
        self.assertIn(fourth.slew, DELAY_SLEWS)
        self.assertEqual(fourth.load, middle(DELAY_LOADS, 0))
        self.assertEqual(interval_of(DELAY_SLEWS, last.slew), len(DELAY_SLEWS) - 2)
        self.assertEqual(interval_of(DELAY_LOADS, last.load), len(DELAY_LOADS) - 2)
        self.assertEqual(last.slew, middle(DELAY_SLEWS, len(DELAY_SLEWS) - 2))
        self.assertEqual(last.load, middle(DELAY_LOADS, len(DELAY_LOADS) - 2))


# ----------------------------------------------------------------------------
# Whole gate with a stand-in slipcq
# ----------------------------------------------------------------------------
FAKE_SLIPCQ = """\
import json
import sys
from pathlib import Path

arguments = sys.argv[1:]


def option(name):
    return arguments[arguments.index(name) + 1]


if arguments[0] == "point":
    key = " ".join(["point", option("--data-slew"), option("--clock-slew"), option("--edge")])
else:
    key = " ".join(["delay", option("--slew"), option("--load")])
answer = json.loads((Path(__file__).parent / "answers.json").read_text())[key]
sys.stdout.write(answer["stdout"])
sys.stderr.write(answer["stderr"])
sys.exit(answer["status"])
"""


def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AssertionError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT_LIB
    if not path.is_file():
        raise AssertionError(f"kit library {KIT_LIB} is not under PDK_ROOT")
    return path


class GateTest(unittest.TestCase):
    """Runs the gate on the kit library with slipcq replaced by a script
    that answers OpenSTA's own values plus a set offset."""

    SETUP_OFFSET = D("4.0")
    HOLD_OFFSET  = D("-3.0")
    DELAY_SCALE  = D("1.04")

    @classmethod
    def setUpClass(cls):
        cls.liberty = kit_library()
        cls.constraint_points = unseen.parse_constraint_cases(
            unseen.CONSTRAINT_CASES.read_text())
        cls.delay_points = unseen.parse_delay_cases(unseen.DELAY_CASES.read_text())
        with tempfile.TemporaryDirectory() as folder:
            cls.sta_constraints = unseen.sta_constraints(cls.liberty, cls.constraint_points,
                                                         Path(folder))
            cls.sta_delays = unseen.sta_delays(cls.liberty, cls.delay_points, Path(folder))

    def answers(self):
        found = {}
        for point, sta in zip(self.constraint_points, self.sta_constraints):
            setup = sta[f"setup_{point.edge}"] + self.SETUP_OFFSET
            hold = sta[f"hold_{point.edge}"] + self.HOLD_OFFSET
            text = (f"data_slew_ns = {point.data}\nclock_slew_ns = {point.clock}\n"
                    f"edge = {point.edge}\n"
                    f"setup_ps = {setup:.3f}\nsetup_ok = 1\nsetup_at_window_end = 0\n"
                    f"hold_ps = {hold:.3f}\nhold_ok = 1\nhold_at_window_end = 0\nruns = 40\n")
            found[f"point {point.data} {point.clock} {point.edge}"] = text
        for point, sta in zip(self.delay_points, self.sta_delays):
            text = "".join(f"{output}_{quantity}_ps = "
                           f"{sta[(output, quantity)] * self.DELAY_SCALE:.3f}\n"
                           for output in unseen.OUTPUT_PINS
                           for quantity in unseen.DELAY_QUANTITIES)
            found[f"delay {point.slew} {point.load}"] = text
        return {key: {"stdout": text, "stderr": "", "status": 0}
                for key, text in found.items()}

    def run_gate(self, answers, liberty=None, extra=()):
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "slipcq"
            fake.write_text(f"#!{sys.executable}\n" + FAKE_SLIPCQ)
            fake.chmod(0o755)
            (Path(folder) / "answers.json").write_text(json.dumps(answers))
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                status = unseen.main(["--slipcq", str(fake),
                                      "--liberty", str(liberty or self.liberty),
                                      "--work", str(Path(folder) / "work"),
                                      "--jobs", "3", *extra])
            return status, out.getvalue().splitlines()

    def test_values_inside_bounds_pass(self):
        status, lines = self.run_gate(self.answers())
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "42 passed, 0 failed")
        self.assertEqual(sum(line.startswith("PASS ") for line in lines), 42)
        self.assertTrue(any(line.startswith("worst min_dq 4.0") for line in lines))
        self.assertTrue(any(line.startswith("worst glitch 3.0") for line in lines))
        self.assertTrue(any(line.startswith("worst delay 3.84") for line in lines))

    def test_flagged_search_fails_gate(self):
        answers = self.answers()
        point = self.constraint_points[2]
        key = f"point {point.data} {point.clock} {point.edge}"
        answers[key]["stdout"] = answers[key]["stdout"].replace(
            "hold_at_window_end = 0", "hold_at_window_end = 1")
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "41 passed, 1 failed")
        self.assertTrue(any(line.startswith(f"FAIL hold_{point.edge} {point.label()} ")
                            and "window end" in line for line in lines))

    def test_failed_slipcq_run_fails_gate(self):
        answers = self.answers()
        point = self.delay_points[0]
        answers[f"delay {point.slew} {point.load}"] = {
            "stdout": "", "stderr": "error: Q: timestep too small\n", "status": 1}
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "34 passed, 8 failed")
        self.assertTrue(any("timestep too small" in line for line in lines))

    def test_garbled_slipcq_output_fails_gate(self):
        answers = self.answers()
        point = self.constraint_points[0]
        key = f"point {point.data} {point.clock} {point.edge}"
        answers[key]["stdout"] = answers[key]["stdout"].replace("setup_ok = 1", "setup_ok 1")
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "40 passed, 2 failed")

    def test_failing_sta_script_fails_gate(self):
        status, lines = self.run_gate(self.answers(), liberty=GARBLED)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 42 failed")

    def test_missing_library_fails_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(self.answers(), liberty=Path(folder) / "absent.lib")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_garbled_point_file_fails_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "points.csv"
            path.write_text(CONSTRAINT_TEXT + "0.1016,0.0186,sideways\n")
            status, lines = self.run_gate(self.answers(), extra=["--constraint-cases", str(path)])
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_missing_slipcq_fails_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            out = io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
                status = unseen.main(["--slipcq", str(Path(folder) / "absent"),
                                      "--liberty", str(self.liberty),
                                      "--work", str(Path(folder) / "work")])
        self.assertNotEqual(status, 0)
        self.assertEqual(out.getvalue().splitlines()[-1], "0 passed, 1 failed")


def main():
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors) + len(result.skipped)
    passed = result.testsRun - failed
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
