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
tccq_ps = 237.176
boundary_ps = 126.551
boundary_ok = 1
boundary_at_window_end = 0
boundary_runs = 13
setup_ps = 149.002
setup_ok = 1
setup_at_window_end = 0
setup_runs = 26
tpcq_ps = 258.014
hold_ps = -101.456
hold_ok = 1
hold_at_window_end = 0
hold_runs = 26
hold_clock_to_q_ps = 400.642
pushout_setup_ps = 146.477
pushout_setup_ok = 1
pushout_setup_at_window_end = 0
pushout_setup_runs = 13
pushout_setup_clock_to_q_ps = 260.753
hold_reference_ps = 209.764
pushout_hold_ps = -79.546
pushout_hold_ok = 1
pushout_hold_at_window_end = 0
pushout_hold_runs = 13
pushout_hold_clock_to_q_ps = 229.853
runs = 95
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


CONSTRAINT_CRITERIA = ("min_dq", "glitch", "pushout_setup", "pushout_hold")
SEARCH_NAMES        = ("setup", "hold", "pushout_setup", "pushout_hold")


def searches(setup="100", hold="-50", pushout_setup="98", pushout_hold="-40"):
    return {"setup": D(setup), "hold": D(hold),
            "pushout_setup": D(pushout_setup), "pushout_hold": D(pushout_hold)}


def lookups(setup="100", hold="-50"):
    return [{"setup_rise": D(setup), "setup_fall": D(setup),
             "hold_rise": D(hold), "hold_fall": D(hold)}]


def library_runs(notes=None, pushout=None):
    return {"notes": notes or finished(lookups()),
            "pushout": pushout or finished(lookups("98", "-40"))}


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
class ConstraintBoundTest(unittest.TestCase):
    def test_error_at_bound_passes(self):
        for criterion in CONSTRAINT_CRITERIA:
            for direct, sta in (("135.0", "130.0"), ("125.0", "130.0")):
                with self.subTest(criterion=criterion, direct=direct):
                    result = verdict(criterion, direct, sta)
                    self.assertTrue(result.passed)
                    self.assertEqual(abs(result.error), D("5.0"))

    def test_error_just_inside_bound_passes(self):
        for criterion in CONSTRAINT_CRITERIA:
            for direct, sta in (("134.99", "130.0"), ("-44.01", "-49.0")):
                with self.subTest(criterion=criterion, direct=direct):
                    result = verdict(criterion, direct, sta)
                    self.assertTrue(result.passed)
                    self.assertEqual(abs(result.error), D("4.99"))

    def test_error_past_bound_fails(self):
        for criterion in CONSTRAINT_CRITERIA:
            for direct, sta in (("135.01", "130.0"), ("124.99", "130.0")):
                with self.subTest(criterion=criterion, direct=direct):
                    self.assertFalse(verdict(criterion, direct, sta).passed)
        self.assertFalse(verdict("pushout_hold", "-54.01", "-49.0").passed)

    def test_bound_does_not_scale_with_value(self):
        self.assertFalse(verdict("min_dq", "1005.01", "1000.0").passed)
        self.assertTrue(verdict("glitch", "-1005.0", "-1000.0").passed)
        self.assertFalse(verdict("pushout_setup", "1005.01", "1000.0").passed)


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

    def test_pushout_worst_lines_in_both_orders(self):
        setup_small = unseen.Figure("pushout_setup", "pushout_setup_rise", "a",
                                    D("115.5"), D("114.25"))
        setup_large = unseen.Figure("pushout_setup", "pushout_setup_rise", "b",
                                    D("110.0"), D("113.75"))
        hold_small = unseen.Figure("pushout_hold", "pushout_hold_fall", "a",
                                   D("-48.5"), D("-49.0"))
        hold_large = unseen.Figure("pushout_hold", "pushout_hold_fall", "b",
                                   D("-44.0"), D("-48.5"))
        for figures in ([setup_small, setup_large, hold_small, hold_large],
                        [setup_large, setup_small, hold_large, hold_small]):
            (passed, failed), lines = self.report_of(figures)
            self.assertIn("worst pushout_setup 3.750 ps", lines)
            self.assertIn("worst pushout_hold 4.500 ps", lines)
            self.assertIn("worst min_dq - ps", lines)
            self.assertEqual((passed, failed), (4, 0))

    def test_worst_line_order(self):
        _, lines = self.report_of([])
        self.assertEqual([line.split()[1] for line in lines if line.startswith("worst ")],
                         ["min_dq", "glitch", "pushout_setup", "pushout_hold", "delay"])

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
        self.assertEqual(unseen.search_value(values, "setup"), D("149.002"))
        self.assertEqual(unseen.search_value(values, "hold"), D("-101.456"))
        self.assertEqual(unseen.search_value(values, "pushout_setup"), D("146.477"))
        self.assertEqual(unseen.search_value(values, "pushout_hold"), D("-79.546"))

    def test_flagged_search_fails(self):
        for search in SEARCH_NAMES:
            values = self.values(replaced(POINT_VALUES, f"{search}_at_window_end", "1"))
            with self.subTest(search=search), self.assertRaisesRegex(unseen.GateError,
                                                                     "window end"):
                unseen.search_value(values, search)

    def test_failed_search_fails(self):
        for search in SEARCH_NAMES:
            values = self.values(replaced(POINT_VALUES, f"{search}_ok", "0"))
            with self.subTest(search=search), self.assertRaisesRegex(unseen.GateError,
                                                                     "failed"):
                unseen.search_value(values, search)

    def test_garbled_flag_fails(self):
        for search in ("hold", "pushout_setup", "pushout_hold"):
            for name, raw in ((f"{search}_ok", "yes"), (f"{search}_at_window_end", "2")):
                values = self.values(replaced(POINT_VALUES, name, raw))
                with self.subTest(name=name), self.assertRaises(unseen.GateError):
                    unseen.search_value(values, search)

    def test_missing_search_fields_fail(self):
        for search in SEARCH_NAMES:
            for name in (f"{search}_ps", f"{search}_ok", f"{search}_at_window_end"):
                text = "".join(line + "\n" for line in POINT_VALUES.splitlines()
                               if not line.startswith(name + " "))
                with self.subTest(name=name), self.assertRaisesRegex(unseen.GateError,
                                                                     f"no {name}"):
                    unseen.search_value(self.values(text), search)

    def test_garbled_search_value_fails(self):
        for name, raw in (("setup_ps", "nan"), ("pushout_setup_ps", "115.0x"),
                          ("pushout_hold_ps", "-"), ("pushout_hold_ps", "inf")):
            values = self.values(replaced(POINT_VALUES, name, raw))
            with self.subTest(name=name, raw=raw), self.assertRaisesRegex(
                    unseen.GateError, "not a number"):
                unseen.search_value(values, name[:-len("_ps")])

    def test_flagged_figure_fails_inside_bound(self):
        point = unseen.ConstraintPoint(D("0.1016"), D("0.0186"), "rise")
        for search in SEARCH_NAMES:
            direct = searches()
            direct[search] = f"{search} search at window end"
            figures = unseen.constraint_figures([point], [finished(direct)], library_runs())
            verdicts = {figure.name: unseen.judge(figure) for figure in figures}
            for name, result in verdicts.items():
                with self.subTest(search=search, name=name):
                    if name == f"{search}_rise":
                        self.assertFalse(result.passed)
                        self.assertIn("window end", result.problem)
                    else:
                        self.assertTrue(result.passed)

    def test_pushout_figures_use_pushout_library(self):
        point = unseen.ConstraintPoint(D("0.1016"), D("0.0186"), "fall")
        sta = library_runs(finished(lookups("130", "-60")), finished(lookups("120", "-45")))
        figures = unseen.constraint_figures([point], [finished(searches())], sta)
        self.assertEqual([(figure.name, figure.criterion, figure.sta) for figure in figures],
                         [("setup_fall", "min_dq", D("130")),
                          ("hold_fall", "glitch", D("-60")),
                          ("pushout_setup_fall", "pushout_setup", D("120")),
                          ("pushout_hold_fall", "pushout_hold", D("-45"))])

    def test_failed_run_fails_every_figure(self):
        point = unseen.ConstraintPoint(D("0.1016"), D("0.0186"), "fall")
        figures = unseen.constraint_figures([point], [finished(error="slipcq exit 1")],
                                            library_runs())
        self.assertEqual([figure.name for figure in figures],
                         ["setup_fall", "hold_fall", "pushout_setup_fall", "pushout_hold_fall"])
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
        failed = finished(error="OpenSTA exit 1")
        figures = unseen.constraint_figures([point], [finished(searches())],
                                            library_runs(failed, failed))
        self.assertEqual(len(figures), 4)
        self.assertFalse(any(unseen.judge(figure).passed for figure in figures))

    def test_failed_pushout_sta_run_fails_pushout_figures_only(self):
        point = unseen.ConstraintPoint(D("0.1016"), D("0.0186"), "rise")
        figures = unseen.constraint_figures(
            [point], [finished(searches())],
            library_runs(pushout=finished(error="OpenSTA exit 1: cannot read")))
        verdicts = {figure.name: unseen.judge(figure) for figure in figures}
        self.assertTrue(verdicts["setup_rise"].passed)
        self.assertTrue(verdicts["hold_rise"].passed)
        for name in ("pushout_setup_rise", "pushout_hold_rise"):
            self.assertFalse(verdicts[name].passed)
            self.assertIn("pushout library: OpenSTA exit 1", verdicts[name].problem)

    def test_missing_value_fails(self):
        self.assertFalse(unseen.judge(unseen.Figure("delay", "n", "p", D("10"), None)).passed)
        self.assertFalse(unseen.judge(unseen.Figure("min_dq", "n", "p", None, D("10"))).passed)


# ----------------------------------------------------------------------------
# slipcq output
# ----------------------------------------------------------------------------
class SlipcqOutputTest(unittest.TestCase):
    def test_garbled_line_fails(self):
        for line in ("setup_ps: 149.002", "setup_ps = 149.002 ps", "Segmentation fault"):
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
    """Runs the gate on the kit library, as notes and as pushout library, with
    slipcq replaced by a script that answers OpenSTA's own values plus a set
    offset."""

    OFFSETS = {"setup": D("4.0"), "hold": D("-3.0"),
               "pushout_setup": D("2.5"), "pushout_hold": D("-1.5")}
    DELAY_SCALE = D("1.04")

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

    def answers(self, **offsets):
        offsets = {**self.OFFSETS, **{name: D(value) for name, value in offsets.items()}}
        found = {}
        for point, sta in zip(self.constraint_points, self.sta_constraints):
            text = (f"data_slew_ns = {point.data}\nclock_slew_ns = {point.clock}\n"
                    f"edge = {point.edge}\n")
            for search, _, check, _ in unseen.SEARCHES:
                value = sta[f"{check}_{point.edge}"] + offsets[search]
                text += (f"{search}_ps = {value:.3f}\n{search}_ok = 1\n"
                         f"{search}_at_window_end = 0\n")
            found[f"point {point.data} {point.clock} {point.edge}"] = text + "runs = 60\n"
        for point, sta in zip(self.delay_points, self.sta_delays):
            text = "".join(f"{output}_{quantity}_ps = "
                           f"{sta[(output, quantity)] * self.DELAY_SCALE:.3f}\n"
                           for output in unseen.OUTPUT_PINS
                           for quantity in unseen.DELAY_QUANTITIES)
            found[f"delay {point.slew} {point.load}"] = text
        return {key: {"stdout": text, "stderr": "", "status": 0}
                for key, text in found.items()}

    def point_answer(self, answers, index):
        point = self.constraint_points[index]
        return point, answers[f"point {point.data} {point.clock} {point.edge}"]

    def run_gate(self, answers, liberty=None, pushout_liberty=None, extra=()):
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "slipcq"
            fake.write_text(f"#!{sys.executable}\n" + FAKE_SLIPCQ)
            fake.chmod(0o755)
            (Path(folder) / "answers.json").write_text(json.dumps(answers))
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                status = unseen.main(["--slipcq", str(fake),
                                      "--liberty", str(liberty or self.liberty),
                                      "--pushout-liberty", str(pushout_liberty or self.liberty),
                                      "--work", str(Path(folder) / "work"),
                                      "--jobs", "3", *extra])
            return status, out.getvalue().splitlines()

    def assertFailLine(self, lines, name, point, reason):
        self.assertTrue(any(line.startswith(f"FAIL {name} {point.label()} ") and reason in line
                            for line in lines), lines)

    def test_values_inside_bounds_pass(self):
        status, lines = self.run_gate(self.answers())
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "52 passed, 0 failed")
        self.assertEqual(sum(line.startswith("PASS ") for line in lines), 52)
        self.assertTrue(any(line.startswith("worst min_dq 4.0") for line in lines))
        self.assertTrue(any(line.startswith("worst glitch 3.0") for line in lines))
        self.assertTrue(any(line.startswith("worst pushout_setup 2.5") for line in lines))
        self.assertTrue(any(line.startswith("worst pushout_hold 1.5") for line in lines))
        self.assertTrue(any(line.startswith("worst delay 3.84") for line in lines))

    def test_pushout_just_inside_bound_passes(self):
        status, lines = self.run_gate(self.answers(pushout_setup="4.99", pushout_hold="-4.99"))
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "52 passed, 0 failed")
        self.assertTrue(any(line.startswith("worst pushout_setup 4.99") for line in lines))
        self.assertTrue(any(line.startswith("worst pushout_hold 4.99") for line in lines))

    def test_pushout_just_past_bound_fails(self):
        for search, offset in (("pushout_setup", "5.01"), ("pushout_setup", "-5.01"),
                               ("pushout_hold", "5.01"), ("pushout_hold", "-5.01")):
            with self.subTest(search=search, offset=offset):
                status, lines = self.run_gate(self.answers(**{search: offset}))
                self.assertEqual(status, 1)
                self.assertEqual(lines[-1], "47 passed, 5 failed")
                failed = [line for line in lines if line.startswith("FAIL ")]
                self.assertTrue(all(line.startswith(f"FAIL {search}_") for line in failed))
                self.assertTrue(any(line.startswith(f"worst {search} 5.01") for line in lines))

    def test_flagged_search_fails_gate(self):
        answers = self.answers()
        point, answer = self.point_answer(answers, 2)
        answer["stdout"] = answer["stdout"].replace(
            "\nhold_at_window_end = 0", "\nhold_at_window_end = 1")
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "51 passed, 1 failed")
        self.assertFailLine(lines, f"hold_{point.edge}", point, "window end")

    def test_failed_or_flagged_pushout_search_fails_gate(self):
        cases = ((0, "pushout_setup", "ok", "0", "search failed"),
                 (1, "pushout_hold", "ok", "0", "search failed"),
                 (3, "pushout_setup", "at_window_end", "1", "window end"),
                 (4, "pushout_hold", "at_window_end", "1", "window end"))
        for index, search, field, raw, reason in cases:
            with self.subTest(search=search, field=field):
                answers = self.answers()
                point, answer = self.point_answer(answers, index)
                answer["stdout"] = replaced(answer["stdout"], f"{search}_{field}", raw)
                status, lines = self.run_gate(answers)
                self.assertEqual(status, 1)
                self.assertEqual(lines[-1], "51 passed, 1 failed")
                self.assertFailLine(lines, f"{search}_{point.edge}", point, reason)

    def test_missing_pushout_value_fails_gate(self):
        answers = self.answers()
        point, answer = self.point_answer(answers, 1)
        answer["stdout"] = "".join(line + "\n" for line in answer["stdout"].splitlines()
                                   if not line.startswith("pushout_setup_ps "))
        status, lines = self.run_gate(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "51 passed, 1 failed")
        self.assertFailLine(lines, f"pushout_setup_{point.edge}", point, "no pushout_setup_ps")
        self.assertIn("worst pushout_setup 2.500 ps (1 of 5 figures without a value)", lines)

    def test_garbled_pushout_value_fails_gate(self):
        answers = self.answers()
        point, answer = self.point_answer(answers, 3)
        answer["stdout"] = replaced(answer["stdout"], "pushout_hold_ps", "-48.6.3")
        status, lines = self.run_gate(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "51 passed, 1 failed")
        self.assertFailLine(lines, f"pushout_hold_{point.edge}", point, "not a number")

    def test_failed_slipcq_run_fails_gate(self):
        answers = self.answers()
        point = self.delay_points[0]
        answers[f"delay {point.slew} {point.load}"] = {
            "stdout": "", "stderr": "error: Q: timestep too small\n", "status": 1}
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "44 passed, 8 failed")
        self.assertTrue(any("timestep too small" in line for line in lines))

    def test_garbled_slipcq_output_fails_gate(self):
        answers = self.answers()
        point, answer = self.point_answer(answers, 0)
        answer["stdout"] = answer["stdout"].replace("\nsetup_ok = 1", "\nsetup_ok 1")
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "48 passed, 4 failed")

    def test_failing_sta_script_fails_gate(self):
        status, lines = self.run_gate(self.answers(), liberty=GARBLED, pushout_liberty=GARBLED)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 52 failed")

    def test_failing_sta_on_pushout_library_only(self):
        status, lines = self.run_gate(self.answers(), pushout_liberty=GARBLED)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "42 passed, 10 failed")
        failed = [line for line in lines if line.startswith("FAIL ")]
        self.assertEqual(len(failed), 10)
        self.assertTrue(all(line.startswith("FAIL pushout_") and "pushout library: OpenSTA"
                            in line for line in failed), failed)
        self.assertTrue(any(line.startswith("worst min_dq 4.0") for line in lines))
        self.assertTrue(any(line.startswith("worst glitch 3.0") for line in lines))
        self.assertIn("worst pushout_setup - ps (5 of 5 figures without a value)", lines)
        self.assertIn("worst pushout_hold - ps (5 of 5 figures without a value)", lines)

    def test_missing_library_fails_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(self.answers(), liberty=Path(folder) / "absent.lib")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_missing_pushout_library_fails_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(self.answers(),
                                          pushout_liberty=Path(folder) / "absent.lib")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, ["0 passed, 1 failed"])

    def test_pushout_library_option_is_required(self):
        with tempfile.TemporaryDirectory() as folder, \
                contextlib.redirect_stderr(io.StringIO()) as err:
            with self.assertRaises(SystemExit) as stop:
                unseen.main(["--slipcq", str(Path(folder) / "slipcq"),
                             "--liberty", str(self.liberty),
                             "--work", str(Path(folder) / "work")])
        self.assertNotEqual(stop.exception.code, 0)
        self.assertIn("--pushout-liberty", err.getvalue())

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
                                      "--pushout-liberty", str(self.liberty),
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
