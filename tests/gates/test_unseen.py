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
import tomllib
import unittest
from decimal import Decimal as D
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import unseen  # noqa: E402
from gate_common import run_tests  # noqa: E402

ROOT       = Path(__file__).resolve().parents[2]
GARBLED    = ROOT / "tests" / "cases" / "sta" / "garbled.lib"
SCAN_CASE  = ROOT / "tests" / "cases" / "arc_record" / "case_scan_notes.lib"
LATCH_CASE = ROOT / "tests" / "cases" / "arc_record" / "case_latch_notes.lib"
CASE_CELLS = ROOT / "tests" / "cases" / "arc_record" / "cells"
KIT_LIB = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
               "sg13g2_stdcell_typ_1p20V_25C.lib")

# Full library grids (ns, pF)
# The refined constraint axis as the corner gives it, read as text so that
# every index keeps its decimal digits
with open(ROOT / "corners" / "typ.toml", "rb") as corner:
    REFINED = tomllib.load(corner, parse_float=str)["grid"]["refined"]
CONSTRAINT_GRID = [D(str(value)) for value in REFINED["constraint"]]
EARLIER_GRID    = [D("0.0186"), D("0.1846"), D("0.3505"), D("0.51636"), D("1.263"), D("2.5074")]
DELAY_SLEWS     = [D("0.0186"), D("0.0966"), D("0.174"), D("0.3294"), D("0.6408"),
                   D("1.263"), D("2.5074")]
DELAY_LOADS     = [D("0.001"), D("0.0085"), D("0.016"), D("0.0234"), D("0.039"), D("0.0648"),
                   D("0.108"), D("0.18"), D("0.3")]
SHIPPED_LOADS   = [D("0.001"), D("0.0234"), D("0.039"), D("0.0648"), D("0.108"), D("0.18"),
                   D("0.3")]

FLOP    = "sg13g2_dfrbp_1"
Q_ONLY  = "sg13g2_dfrbpq_1"
SCAN    = "sg13g2_sdfbbp_1"
LATCH   = "sg13g2_dlhq_1"
SAMPLE  = (FLOP, LATCH)
OUTPUTS = ("Q", "Q_N")
CELLS   = {name: unseen.read_cell(name) for name in (FLOP, Q_ONLY, SCAN, LATCH)}

CONSTRAINT_TEXT = """\
cell,pin,data_slew_ns,clock_slew_ns,edge
sg13g2_dfrbp_1,D,0.1016,0.0186,rise
sg13g2_dfrbp_1,D,0.0186,0.1016,fall
"""

DELAY_TEXT = """\
cell,related_pin,outputs,slew_ns,load_pf
sg13g2_dfrbp_1,CLK,Q Q_N,0.0576,0.0648
sg13g2_dfrbp_1,CLK,Q Q_N,0.3294,0.0122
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

# slipcq delay --related SET_B of the scan cell, in its print order
ASYNC_VALUES = """\
Q_cell_rise_ps = 301.250
Q_rise_transition_ps = 88.125
Q_slowest_state = CLK=0 data=0
Q_N_cell_fall_ps = 355.500
Q_N_fall_transition_ps = 97.750
Q_N_slowest_state = CLK=1 data=0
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


def library_values(notes=None, pushout=None):
    """OpenSTA values of one point per library, as (values, problem)."""
    return {"notes": [notes or (lookups()[0], None)],
            "pushout": [pushout or (lookups("98", "-40")[0], None)]}


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
class LeftOutTableTest(unittest.TestCase):
    """A constraint table that a library leaves out is judged by its
    pending row, and fails without one."""

    CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "arc_record"

    def cell(self):
        return unseen.read_cell("case_sdff", self.CASES / "cells")

    def test_written_checks_of_a_library(self):
        cell = self.cell()
        self.assertEqual(unseen.written_checks(self.CASES / "case_scan_notes.lib", cell, "SCE"),
                         {"setup_rise", "setup_fall", "hold_rise", "hold_fall"})
        with tempfile.TemporaryDirectory() as folder:
            text = (self.CASES / "case_scan_notes.lib").read_text()
            start = text.index("    pin (SCE) {")
            table = text.index("        rise_constraint", start)
            end = text.index("        fall_constraint", table)
            path = Path(folder) / "left_out.lib"
            path.write_text(text[:table] + text[end:])
            self.assertEqual(unseen.written_checks(path, cell, "SCE"),
                             {"setup_fall", "hold_rise", "hold_fall"})
            with self.assertRaises(unseen.GateError):
                unseen.written_checks(Path(folder) / "absent.lib", cell, "SCE")

    def test_pending_row_by_table_and_criterion(self):
        cell = self.cell()
        key = "slipcq:arc:case_sdff/SCE/CLK/setup_rising/rise_constraint/pushout"
        pending = {key: "left out: unseen-point error -8.6 ps"}
        self.assertEqual(unseen.left_out_reason(pending, cell, "SCE", "setup_rise", "rise", "pushout_setup"),
                         pending[key])
        self.assertIsNone(unseen.left_out_reason(pending, cell, "SCE", "setup_rise", "rise", "min_dq"))
        self.assertIsNone(unseen.left_out_reason(pending, cell, "SCE", "setup_fall", "fall", "pushout_setup"))
        self.assertIsNone(unseen.left_out_reason(pending, cell, "SCD", "setup_rise", "rise", "pushout_setup"))

    def test_listed_figure_neither_passes_nor_fails_but_a_problem_fails(self):
        listed = unseen.Figure("min_dq", "setup_rise", "case_sdff/SCE:0.04,0.04", direct=D("216.6"),
                               listed="left out")
        broken = unseen.Figure("min_dq", "setup_fall", "case_sdff/SCE:0.04,0.04", listed="left out",
                               problem="slipcq exit 1")
        good = unseen.Figure("glitch", "hold_rise", "case_sdff/SCE:0.04,0.04", direct=D("-104.7"),
                             sta=D("-103.0"))
        out = io.StringIO()
        self.assertEqual(unseen.report([listed, broken, good], out), (1, 1))
        text = out.getvalue()
        self.assertIn("LISTED setup_rise", text)
        self.assertIn("FAIL setup_fall", text)
        self.assertIn("1 listed as left out", text)
        self.assertTrue(text.rstrip().endswith("1 passed, 1 failed"))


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
        point = unseen.ConstraintPoint(FLOP, "D", D("0.1016"), D("0.0186"), "rise")
        for search in SEARCH_NAMES:
            direct = searches()
            direct[search] = f"{search} search at window end"
            figures = unseen.constraint_figures([point], [[("D", finished(direct))]],
                                                library_values())
            verdicts = {figure.name: unseen.judge(figure) for figure in figures}
            for name, result in verdicts.items():
                with self.subTest(search=search, name=name):
                    if name == f"{search}_rise":
                        self.assertFalse(result.passed)
                        self.assertIn("window end", result.problem)
                    else:
                        self.assertTrue(result.passed)

    def test_pushout_figures_use_pushout_library(self):
        point = unseen.ConstraintPoint(FLOP, "D", D("0.1016"), D("0.0186"), "fall")
        sta = library_values((lookups("130", "-60")[0], None), (lookups("120", "-45")[0], None))
        figures = unseen.constraint_figures([point], [[("D", finished(searches()))]], sta)
        self.assertEqual([(figure.name, figure.criterion, figure.sta) for figure in figures],
                         [("setup_fall", "min_dq", D("130")),
                          ("hold_fall", "glitch", D("-60")),
                          ("pushout_setup_fall", "pushout_setup", D("120")),
                          ("pushout_hold_fall", "pushout_hold", D("-45"))])

    def test_failed_run_fails_every_figure(self):
        point = unseen.ConstraintPoint(FLOP, "D", D("0.1016"), D("0.0186"), "fall")
        figures = unseen.constraint_figures([point], [[("D", finished(error="slipcq exit 1"))]],
                                            library_values())
        self.assertEqual([figure.name for figure in figures],
                         ["setup_fall", "hold_fall", "pushout_setup_fall", "pushout_hold_fall"])
        self.assertFalse(any(unseen.judge(figure).passed for figure in figures))

        delay_point = unseen.DelayPoint(FLOP, "CLK", D("0.0576"), D("0.0648"))
        other = unseen.DelayPoint(FLOP, "CLK", D("0.3294"), D("0.0122"))
        sta_delays = unseen.parse_sta_delays(STA_DELAYS, [delay_point, other], OUTPUTS)[:1]
        figures = unseen.delay_figures([delay_point], CELLS, [finished(error="slipcq exit 1")],
                                       [(sta_delays[0], None)])
        self.assertEqual(len(figures), 8)
        self.assertFalse(any(unseen.judge(figure).passed for figure in figures))

    def test_failed_sta_run_fails_every_figure(self):
        point = unseen.ConstraintPoint(FLOP, "D", D("0.1016"), D("0.0186"), "rise")
        failed = (None, "OpenSTA exit 1")
        figures = unseen.constraint_figures([point], [[("D", finished(searches()))]],
                                            library_values(failed, failed))
        self.assertEqual(len(figures), 4)
        self.assertFalse(any(unseen.judge(figure).passed for figure in figures))

    def test_failed_pushout_sta_run_fails_pushout_figures_only(self):
        point = unseen.ConstraintPoint(FLOP, "D", D("0.1016"), D("0.0186"), "rise")
        figures = unseen.constraint_figures(
            [point], [[("D", finished(searches()))]],
            library_values(pushout=(None, "OpenSTA exit 1: cannot read")))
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
# Larger of a pin's states
# ----------------------------------------------------------------------------
STATE_A = "SCE(D=1,SCD=0)"
STATE_B = "SCE(D=0,SCD=1)"


class StateTest(unittest.TestCase):
    POINT = unseen.ConstraintPoint(SCAN, "SCE", D("0.04625"), D("0.04625"), "rise")

    def test_larger_state_in_both_orders(self):
        small = (searches("120.5", "-60.25"), None)
        large = (searches("131.75", "-48.5"), None)
        for results, detail in (([(STATE_A, large), (STATE_B, small)],
                                 f"{STATE_A} 131.750, {STATE_B} 120.500"),
                                ([(STATE_A, small), (STATE_B, large)],
                                 f"{STATE_A} 120.500, {STATE_B} 131.750")):
            with self.subTest(detail=detail):
                self.assertEqual(unseen.larger_of(results, "setup"), (D("131.75"), detail, None))
                value, _, problem = unseen.larger_of(results, "hold")
                self.assertEqual((value, problem), (D("-48.5"), None))

    def test_single_state_has_no_detail(self):
        self.assertEqual(unseen.larger_of([("D", (searches(), None))], "setup"),
                         (D("100"), None, None))
        self.assertEqual(unseen.larger_of([("D", (None, "slipcq exit 1"))], "setup"),
                         (None, None, "slipcq exit 1"))

    def test_state_without_value_leaves_no_value(self):
        flagged = searches("140")
        flagged["setup"] = "setup search at window end"
        for results in ([(STATE_A, (searches(), None)), (STATE_B, (flagged, None))],
                        [(STATE_A, (flagged, None)), (STATE_B, (searches(), None))],
                        [(STATE_A, (searches(), None)), (STATE_B, (None, "slipcq exit 1"))]):
            with self.subTest(results=results):
                value, detail, problem = unseen.larger_of(results, "setup")
                self.assertIsNone(value)
                self.assertRegex(problem, r"^SCE\(D=[01],SCD=[01]\): ")
        value, _, problem = unseen.larger_of([(STATE_A, (searches(), None)),
                                              (STATE_B, (flagged, None))], "hold")
        self.assertEqual((value, problem), (D("-50"), None))

    def figures(self, first, second):
        runs = [[(STATE_A, finished(first)), (STATE_B, finished(second))]]
        return {figure.name: figure for figure in unseen.constraint_figures(
            [self.POINT], runs, library_values((lookups("125", "-52")[0], None)))}

    def test_larger_state_is_compared_in_both_orders(self):
        # OpenSTA 125 ps: the larger state is 5 ps off, the smaller 10 ps
        for first, second in ((searches("130"), searches("115")),
                              (searches("115"), searches("130"))):
            figure = self.figures(first, second)["setup_rise"]
            self.assertEqual(figure.direct, D("130"))
            self.assertTrue(unseen.judge(figure).passed)
            self.assertIn(f"{STATE_A} ", figure.detail)
            self.assertIn(f"{STATE_B} ", figure.detail)

    def test_larger_state_just_past_bound_fails(self):
        for first, second in ((searches("130.001"), searches("124")),
                              (searches("124"), searches("130.001"))):
            figure = self.figures(first, second)["setup_rise"]
            self.assertEqual(figure.direct, D("130.001"))
            self.assertFalse(unseen.judge(figure).passed)

    def test_detail_is_printed(self):
        figure = self.figures(searches("130"), searches("115"))["setup_rise"]
        line = unseen.result_line(figure, unseen.judge(figure))
        self.assertEqual(line, f"PASS setup_rise {SCAN}/SCE:0.04625,0.04625 130.000 125.000 "
                               f"+5.000 5.000 [{STATE_A} 130.000, {STATE_B} 115.000]")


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
        unseen.check_echo(values,
                          unseen.ConstraintPoint(FLOP, "D", D("0.1016"), D("0.0186"), "rise"))
        for point in (unseen.ConstraintPoint(FLOP, "D", D("0.1017"), D("0.0186"), "rise"),
                      unseen.ConstraintPoint(FLOP, "D", D("0.1016"), D("0.0187"), "rise"),
                      unseen.ConstraintPoint(FLOP, "D", D("0.1016"), D("0.0186"), "fall")):
            with self.subTest(point=point.label()), self.assertRaises(unseen.GateError):
                unseen.check_echo(values, point)

    def test_delay_values(self):
        found = unseen.delay_values(unseen.parse_values(DELAY_VALUES, "slipcq delay"), OUTPUTS)
        self.assertEqual(len(found), 8)
        self.assertEqual(found[("Q_N", "fall_transition")], D("210.991"))

    def test_async_values(self):
        arcs = CELLS[SCAN].arcs_from("SET_B")
        found = unseen.async_values(unseen.parse_values(ASYNC_VALUES, "slipcq delay"), arcs)
        self.assertEqual(found, {("Q", "cell_rise"): D("301.250"),
                                 ("Q", "rise_transition"): D("88.125"),
                                 ("Q", "slowest_state"): "CLK=0 data=0",
                                 ("Q_N", "cell_fall"): D("355.500"),
                                 ("Q_N", "fall_transition"): D("97.750"),
                                 ("Q_N", "slowest_state"): "CLK=1 data=0"})

    def test_garbled_async_values_fail(self):
        arcs = CELLS[SCAN].arcs_from("SET_B")
        cases = {
            "missing state": ASYNC_VALUES.replace("Q_N_slowest_state = CLK=1 data=0\n", ""),
            "missing table": ASYNC_VALUES.replace("Q_rise_transition_ps = 88.125\n", ""),
            "other edge": ASYNC_VALUES.replace("Q_cell_rise_ps", "Q_cell_fall_ps"),
            "clock arc tables": ASYNC_VALUES + "Q_cell_fall_ps = 300.000\n",
            "number": ASYNC_VALUES.replace("355.500", "355.5.0"),
            "empty state": ASYNC_VALUES.replace("= CLK=1 data=0", "="),
            "empty": "",
        }
        for what, text in cases.items():
            with self.subTest(what=what), self.assertRaises(unseen.GateError):
                unseen.async_values(unseen.parse_values(text, "slipcq delay"), arcs)

    def test_only_a_slowest_state_holds_spaces(self):
        values = unseen.parse_values("Q_slowest_state = CLK=0 data=1\n", "slipcq delay")
        self.assertEqual(values, {"Q_slowest_state": "CLK=0 data=1"})
        for line in ("Q_cell_fall_ps = 1.0 2.0", "Q_state = CLK=0 data=1",
                     "Q_slowest_state = CLK=0  data=1"):
            with self.subTest(line=line), self.assertRaises(unseen.GateError):
                unseen.parse_values(line + "\n", "slipcq delay")

    def test_delay_value_missing_or_unknown_fails(self):
        missing = "".join(line + "\n" for line in DELAY_VALUES.splitlines()
                          if not line.startswith("Q_N_cell_fall_ps"))
        extra = DELAY_VALUES + "Q_cell_lift_ps = 3.0\n"
        for text in (missing, extra, ""):
            with self.assertRaises(unseen.GateError):
                unseen.delay_values(unseen.parse_values(text, "slipcq delay"), OUTPUTS)


# ----------------------------------------------------------------------------
# OpenSTA output
# ----------------------------------------------------------------------------
class StaOutputTest(unittest.TestCase):
    CONSTRAINT_POINTS = [unseen.ConstraintPoint(FLOP, "D", D("0.1016"), D("0.0186"), "rise"),
                         unseen.ConstraintPoint(FLOP, "D", D("0.0186"), D("0.1016"), "fall")]
    DELAY_POINTS = [unseen.DelayPoint(FLOP, "CLK", D("0.0576"), D("0.0648")),
                    unseen.DelayPoint(FLOP, "CLK", D("0.3294"), D("0.0122"))]

    def test_constraints_in_ps(self):
        found = unseen.parse_sta_constraints(STA_CONSTRAINTS, self.CONSTRAINT_POINTS)
        self.assertEqual(found[0]["setup_rise"], D("130.2126646"))
        self.assertEqual(found[1]["hold_fall"], D("-43.91682148"))

    def test_delays_in_ps(self):
        found = unseen.parse_sta_delays(STA_DELAYS, self.DELAY_POINTS, OUTPUTS)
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

    def test_chosen_checks_in_ps(self):
        text = ("point 0.1016 0.0186 setup_rise 0.1302126646 hold_fall -0.06480805576\n"
                "point 0.0186 0.1016 setup_rise 0.1119614691 hold_fall -0.04391682148\n")
        for checks in (("setup_rise", "hold_fall"), ("hold_fall", "setup_rise")):
            found = unseen.parse_sta_constraints(text, self.CONSTRAINT_POINTS, checks)
            self.assertEqual(found[1], {"setup_rise": D("111.9614691"),
                                        "hold_fall": D("-43.91682148")})
        for checks in (("setup_rise",), ("setup_rise", "hold_rise"), unseen.CHECK_NAMES):
            with self.subTest(checks=checks), self.assertRaises(unseen.GateError):
                unseen.parse_sta_constraints(text, self.CONSTRAINT_POINTS, checks)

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
                unseen.parse_sta_delays(text, self.DELAY_POINTS, OUTPUTS)


class StaAsyncTest(unittest.TestCase):
    """Clear and preset arcs from query_delays.tcl on the scan record case,
    whose tables have differing corners."""

    CELL = unseen.read_cell("case_sdff", CASE_CELLS)
    POINTS = [unseen.DelayPoint("case_sdff", "RESET_B", D("0.01"), D("0.001")),
              unseen.DelayPoint("case_sdff", "RESET_B", D("0.15"), D("0.055")),
              unseen.DelayPoint("case_sdff", "RESET_B", D("0.25"), D("0.1")),
              unseen.DelayPoint("case_sdff", "RESET_B", D("0.03"), D("0.0055"))]
    TEXT = """\
async Q RESET_B 0.01 0.001 fall fall cell_fall 0.15 fall_transition 0.021
async Q_N RESET_B 0.01 0.001 fall rise cell_rise 0.167 rise_transition 0.0227
"""

    def query(self, related="RESET_B", liberty=SCAN_CASE, points=None):
        with tempfile.TemporaryDirectory() as folder:
            return unseen.sta_delays(liberty, self.CELL, ("Q", "Q_N"), points or self.POINTS,
                                     Path(folder), "async", related)

    def test_grid_and_last_interval_values(self):
        found = self.query()
        # Corners of the RESET_B tables, and the middles of the first and
        # last intervals, each the mean of its four corners
        self.assertAlmostEqual(found[0][("Q", "cell_fall")], D("150"), places=4)
        self.assertAlmostEqual(found[0][("Q_N", "rise_transition")], D("22.7"), places=4)
        self.assertAlmostEqual(found[2][("Q", "cell_fall")], D("312"), places=4)
        self.assertAlmostEqual(found[1][("Q", "cell_fall")], D("265.5"), places=4)
        self.assertAlmostEqual(found[3][("Q", "cell_fall")], D("184.5"), places=4)
        self.assertAlmostEqual(found[3][("Q_N", "cell_rise")], D("201.5"), places=4)
        self.assertEqual(set(found[1]), {("Q", "cell_fall"), ("Q", "fall_transition"),
                                         ("Q_N", "cell_rise"), ("Q_N", "rise_transition")})

    def test_set_pin_arcs(self):
        found = self.query("SET_B", points=[unseen.DelayPoint("case_sdff", "SET_B", D("0.01"),
                                                              D("0.001"))])
        self.assertEqual(set(found[0]), {("Q", "cell_rise"), ("Q", "rise_transition"),
                                         ("Q_N", "cell_fall"), ("Q_N", "fall_transition")})
        self.assertAlmostEqual(found[0][("Q", "cell_rise")], D("156"), places=4)

    def test_arc_missing_from_opensta_fails(self):
        text = SCAN_CASE.read_text()
        group = 'related_pin : "RESET_B";\n        timing_type : preset;'
        self.assertEqual(text.count(group), 1)
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "case_scan_notes.lib"
            liberty.write_text(text.replace(group, group.replace("preset", "clear")))
            with self.assertRaisesRegex(unseen.GateError, "OpenSTA exit 1: query_delays: "
                                        "no clear or preset arc from RESET_B to Q_N"):
                self.query(liberty=liberty)

    def test_arc_from_other_edge_fails(self):
        text = SCAN_CASE.read_text()
        group = ('related_pin : "RESET_B";\n        timing_type : clear;\n'
                 '        timing_sense : positive_unate;')
        self.assertEqual(text.count(group), 1)
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "case_scan_notes.lib"
            liberty.write_text(text.replace(group, group.replace("positive", "negative")))
            with self.assertRaisesRegex(unseen.GateError, "starts on its rise edge, but RESET_B "
                                                          "asserts low"):
                self.query(liberty=liberty)

    def test_clock_or_unknown_related_pin_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            env = unseen.sta_environment(SCAN_CASE, "case_sdff", "CLK", ["0.01,0.001"],
                                         STA_OUTPUT_PINS="Q", STA_RELATED_PIN="CLK")
            result = unseen.run(["sta", "-no_init", "-no_splash", "-exit", unseen.QUERY_DELAYS],
                                Path(folder) / "clock", unseen.STA_TIME_LIMIT, env)
            self.assertEqual(result.returncode, 1)
            self.assertIn("STA_RELATED_PIN is the clock", result.stderr)
            self.assertEqual(result.stdout.strip(), "")
        with self.assertRaisesRegex(unseen.GateError, "no clear or preset arc from D"):
            self.query("D")

    def test_parsed_lines(self):
        arcs = self.CELL.arcs_from("RESET_B")
        found = unseen.parse_sta_async(self.TEXT, self.POINTS[:1], arcs)
        self.assertEqual(found[0][("Q_N", "rise_transition")], D("22.7"))
        lines = self.TEXT.splitlines()
        cases = {
            "pin edge": self.TEXT.replace("0.001 fall fall", "0.001 rise fall"),
            "output edge": self.TEXT.replace("0.001 fall rise cell_rise",
                                             "0.001 fall fall cell_rise"),
            "other tables": self.TEXT.replace("cell_fall", "cell_rise"),
            "order": "\n".join(reversed(lines)),
            "one line": lines[0],
            "point": self.TEXT.replace("0.01 0.001", "0.01 0.002"),
            "pin": self.TEXT.replace("RESET_B", "SET_B"),
            "value": self.TEXT.replace("0.167", "fast"),
        }
        for what, text in cases.items():
            with self.subTest(what=what), self.assertRaises(unseen.GateError):
                unseen.parse_sta_async(text, self.POINTS[:1], arcs)


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------
class LatchTest(unittest.TestCase):
    """The latch record case: setup_falling and hold_falling of D against
    GATE, a combinational arc from D to Q and a rising_edge arc from GATE,
    with tables whose corners all differ."""

    CELL = unseen.read_cell("case_latch", CASE_CELLS)
    CONSTRAINTS = [unseen.ConstraintPoint("case_latch", "D", D("0.025"), D("0.02"), None),
                   unseen.ConstraintPoint("case_latch", "D", D("0.12"), D("0.175"), None)]
    DELAYS = [unseen.DelayPoint("case_latch", "D", D("0.03"), D("0.001")),
              unseen.DelayPoint("case_latch", "D", D("0.15"), D("0.055"))]

    def test_description(self):
        for cell in (self.CELL, CELLS[LATCH]):
            self.assertTrue(cell.latch)
            self.assertEqual((cell.clock, cell.clock_edge), ("GATE", "fall"))
            self.assertEqual(cell.through, {"Q": "D"})
            self.assertEqual(cell.through_from("D"), ["Q"])
            self.assertEqual(cell.through_from("GATE"), [])
            self.assertEqual((cell.constraint_type("setup"), cell.constraint_type("hold")),
                             ("setup_falling", "hold_falling"))
            self.assertEqual(cell.async_arcs, ())
        self.assertFalse(CELLS[FLOP].latch)
        self.assertEqual(CELLS[FLOP].through, {})
        self.assertEqual(CELLS[FLOP].constraint_type("hold"), "hold_rising")

    def test_garbled_description_fails(self):
        good = (CASE_CELLS / "case_latch.toml").read_text().replace("case_latch", "nokit_latch")
        cases = {
            "enable": good.replace('enable        = "GATE"', 'enable        = "D"'),
            "no enable": good.replace('enable        = "GATE"\n', ""),
            "data_in": good.replace('data_in       = "D"', 'data_in       = "NOKIT_PIN"'),
            "data_in is the clock": good.replace('data_in       = "D"', 'data_in       = "GATE"'),
            "no data_in": good.replace('data_in       = "D"\n', ""),
            "not a table": good.replace("[latch]\n", "[nokit]\n").replace(
                'constrained = ["D"]\n', 'constrained = ["D"]\nlatch       = 1\n'),
            "ff and latch": good + '\n[ff]\nstate = "IQ"\nstate_negated = "IQN"\n',
            "nothing follows": good.replace('follows        = "D"', 'follows        = "!D"'),
            "clock_edge": good.replace('clock_edge  = "fall"', 'clock_edge  = "falling"'),
            "no clock_edge": good.replace('clock_edge  = "fall"\n', ""),
        }
        for what, text in cases.items():
            self.assertNotEqual(text, good, what)
            with self.subTest(what=what), tempfile.TemporaryDirectory() as folder:
                (Path(folder) / "nokit_latch.toml").write_text(text)
                with self.assertRaises(unseen.GateError):
                    unseen.read_cell("nokit_latch", folder)
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "nokit_latch.toml").write_text(good)
            self.assertEqual(unseen.read_cell("nokit_latch", folder).through, {"Q": "D"})

    def test_falling_checks_are_the_written_checks(self):
        self.assertEqual(unseen.written_checks(LATCH_CASE, self.CELL, "D"),
                         {"setup_rise", "setup_fall", "hold_rise", "hold_fall"})

        # Groups typed as a flip-flop's are not the latch's checks
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "rising.lib"
            path.write_text(LATCH_CASE.read_text().replace("timing_type : setup_falling",
                                                           "timing_type : setup_rising"))
            self.assertEqual(unseen.written_checks(path, self.CELL, "D"),
                             {"hold_rise", "hold_fall"})
            self.assertEqual(unseen.written_checks(path, CELLS[FLOP], "D"), set())

    def test_pending_row_names_the_falling_type(self):
        key = "slipcq:arc:case_latch/D/GATE/hold_falling/fall_constraint/glitch"
        pending = {key: "left out: unseen-point error 7.2 ps"}
        self.assertEqual(unseen.left_out_reason(pending, self.CELL, "D", "hold_fall", "fall",
                                                "glitch"), pending[key])
        self.assertIsNone(unseen.left_out_reason(pending, self.CELL, "D", "hold_rise", "rise",
                                                 "glitch"))
        self.assertIsNone(unseen.left_out_reason(
            {key.replace("falling", "rising"): "left out"}, self.CELL, "D", "hold_fall", "fall",
            "glitch"))

    def test_constraints_from_opensta(self):
        # The middle of each axis's first interval, and of the last interval
        # of both, each the mean of the corners around it
        with tempfile.TemporaryDirectory() as folder:
            found = unseen.sta_constraints(LATCH_CASE, self.CELL, "D", self.CONSTRAINTS,
                                           Path(folder), "latch")
        expected = ({"setup_rise": "135", "setup_fall": "115", "hold_rise": "-95",
                     "hold_fall": "-35"},
                    {"setup_rise": "212.5", "setup_fall": "120", "hold_rise": "-85",
                     "hold_fall": "-30"})
        for values, wanted in zip(found, expected):
            self.assertEqual(set(values), set(unseen.CHECK_NAMES))
            for name, value in wanted.items():
                self.assertAlmostEqual(values[name], D(value), places=4)

    def test_delays_from_opensta(self):
        with tempfile.TemporaryDirectory() as folder:
            through = unseen.sta_delays(LATCH_CASE, self.CELL, ("Q",), self.DELAYS,
                                        Path(folder), "through", "D")
            enable = unseen.sta_delays(LATCH_CASE, self.CELL, ("Q",), self.DELAYS,
                                       Path(folder), "enable", "GATE")
        self.assertAlmostEqual(through[0][("Q", "cell_rise")], D("220"), places=4)
        self.assertAlmostEqual(through[0][("Q", "fall_transition")], D("17.5"), places=4)
        self.assertAlmostEqual(through[1][("Q", "cell_fall")], D("410"), places=4)
        self.assertAlmostEqual(enable[0][("Q", "cell_rise")], D("210"), places=4)
        self.assertAlmostEqual(enable[0][("Q", "cell_fall")], D("200"), places=4)
        self.assertAlmostEqual(enable[1][("Q", "rise_transition")], D("228"), places=4)
        self.assertEqual(set(through[1]), {("Q", quantity) for quantity in unseen.DELAY_QUANTITIES})

    def test_retyped_or_missing_arc_from_opensta_fails(self):
        # A D-to-Q group typed clear prints as a clear arc, which is not the
        # line the latch asks for
        text = LATCH_CASE.read_text()
        group = 'related_pin : "D";\n        timing_type : combinational;'
        cases = {
            "unparsed OpenSTA line 'async Q D ": edited_text(
                text, group, group.replace("combinational", "clear")),
            "OpenSTA exit 1: query_delays: no clear or preset arc from D to Q": edited_text(
                text, group, group.replace('"D"', '"GATE"')),
        }
        for reason, changed in cases.items():
            with self.subTest(reason=reason), tempfile.TemporaryDirectory() as folder:
                liberty = Path(folder) / "case_latch_notes.lib"
                liberty.write_text(changed)
                with self.assertRaisesRegex(unseen.GateError, reason):
                    unseen.sta_delays(liberty, self.CELL, ("Q",), self.DELAYS, Path(folder),
                                      "retyped", "D")

    def test_delay_tables(self):
        self.assertEqual(unseen.delay_tables(self.CELL, "D", ("Q",)),
                         [("combinational_", "Q", unseen.DELAY_QUANTITIES, False)])
        self.assertEqual(unseen.delay_tables(self.CELL, "GATE", ("Q",)),
                         [("", "Q", unseen.DELAY_QUANTITIES, False)])
        self.assertEqual(unseen.delay_tables(CELLS[Q_ONLY], "RESET_B", ("Q",)),
                         [("clear_", "Q", ("cell_fall", "fall_transition"), True)])
        with self.assertRaisesRegex(unseen.GateError, "does not follow"):
            unseen.delay_tables(self.CELL, "NOKIT_PIN", ("Q",))

    def test_point_pins(self):
        cells = {"case_latch": self.CELL}
        unseen.check_pins([unseen.ConstraintPoint("case_latch", "D", D("0.1"), D("0.1"), "fall"),
                           unseen.DelayPoint("case_latch", "D", D("0.1"), D("0.01"), ("Q",)),
                           unseen.DelayPoint("case_latch", "GATE", D("0.1"), D("0.01"))], cells)
        for point in (unseen.ConstraintPoint("case_latch", "GATE", D("0.1"), D("0.1"), "rise"),
                      unseen.DelayPoint("case_latch", "NOKIT_PIN", D("0.1"), D("0.01")),
                      unseen.DelayPoint("case_latch", "D", D("0.1"), D("0.01"), ("QX",))):
            with self.subTest(point=point.label()), self.assertRaises(unseen.GateError):
                unseen.check_pins([point], cells)

        # An output that does not follow D has no arc from it
        cell = unseen.Cell("case_latch", None, "GATE", ("D",), ("Q", "Q_N"), clock_edge="fall",
                           latch=True, through={"Q": "D"})
        unseen.check_pins([unseen.DelayPoint("case_latch", "GATE", D("0.1"), D("0.01"))],
                          {"case_latch": cell})
        with self.assertRaisesRegex(unseen.GateError, "Q_N of case_latch does not follow D"):
            unseen.check_pins([unseen.DelayPoint("case_latch", "D", D("0.1"), D("0.01"),
                                                 ("Q", "Q_N"))], {"case_latch": cell})


def edited_text(text, old, new):
    if text.count(old) != 1:
        raise AssertionError(f"'{old}' is not in the case text exactly once")
    return text.replace(old, new)


# ----------------------------------------------------------------------------
# Point files
# ----------------------------------------------------------------------------
class PointFileTest(unittest.TestCase):
    def test_good_files_parse(self):
        points = unseen.parse_constraint_cases(CONSTRAINT_TEXT)
        self.assertEqual([(p.cell, p.data, p.clock, p.edge) for p in points],
                         [(FLOP, D("0.1016"), D("0.0186"), "rise"),
                          (FLOP, D("0.0186"), D("0.1016"), "fall")])
        points = unseen.parse_delay_cases(DELAY_TEXT)
        self.assertEqual([(p.cell, p.pin, p.outputs, p.slew, p.load) for p in points],
                         [(FLOP, "CLK", ("Q", "Q_N"), D("0.0576"), D("0.0648")),
                          (FLOP, "CLK", ("Q", "Q_N"), D("0.3294"), D("0.0122"))])

    def test_garbled_line_fails(self):
        for line in ("sg13g2_dfrbp_1,D,0.1016;0.0186;rise", "sg13g2_dfrbp_1,D,fast,0.0186,rise",
                     "sg13g2_dfrbp_1,D,0.1016,0.0186,rise,", "sg13g2_dfrbp_1,D,0.1016,,rise",
                     "sg13g2_dfrbp_1,D,0.1016,inf,rise", "sg13g2_dfrbp_1,,0.1016,0.0186,rise",
                     "sg13g2_dfrbp_1,D+,0.1016,0.0186,rise"):
            with self.subTest(line=line), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(CONSTRAINT_TEXT + line + "\n")
        for line in ("sg13g2_dfrbp_1,CLK,Q,0.0576 0.0648", "sg13g2_dfrbp_1,CLK,Q,0.0576,0.0648,0.1",
                     "sg13g2_dfrbp_1,CLK,Q,0.0576,nan", "sg13g2_dfrbp_1,,Q,0.0576,0.0648",
                     "sg13g2_dfrbp_1,RESET_B(,Q,0.0576,0.0648", "sg13g2_dfrbp_1,CLK,,0.0576,0.0648",
                     "sg13g2_dfrbp_1,CLK,Q Q,0.0576,0.0648",
                     "sg13g2_dfrbp_1,CLK,Q;Q_N,0.0576,0.0648"):
            with self.subTest(line=line), self.assertRaises(unseen.GateError):
                unseen.parse_delay_cases(DELAY_TEXT + line + "\n")

    def test_missing_column_fails(self):
        cases = [
            CONSTRAINT_TEXT + "sg13g2_dfrbp_1,D,0.1016,rise\n",
            CONSTRAINT_TEXT + "sg13g2_dfrbp_1,0.1016,0.0186,rise\n",
            CONSTRAINT_TEXT.replace("pin,", ""),
            CONSTRAINT_TEXT.replace("clock_slew_ns,", ""),
            CONSTRAINT_TEXT.replace(",edge", ""),
        ]
        for text in cases:
            with self.subTest(text=text), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(text)
        with self.assertRaises(unseen.GateError):
            unseen.parse_delay_cases(DELAY_TEXT + "sg13g2_dfrbp_1,CLK,Q,0.0576\n")
        for text in (DELAY_TEXT.replace(",load_pf", ""), DELAY_TEXT.replace("related_pin,", ""),
                     DELAY_TEXT.replace("outputs,", ""),
                     DELAY_TEXT + "sg13g2_dfrbp_1,CLK,0.0576,0.0648\n"):
            with self.subTest(text=text), self.assertRaises(unseen.GateError):
                unseen.parse_delay_cases(text)

    def test_missing_cell_fails(self):
        # The header without its cell column, and rows with an empty cell
        for text in ("pin,data_slew_ns,clock_slew_ns,edge\nD,0.1016,0.0186,rise\n",
                     CONSTRAINT_TEXT.replace("cell,", ""),
                     CONSTRAINT_TEXT + ",D,0.2,0.2,rise\n",
                     CONSTRAINT_TEXT + "D,0.2,0.2,rise\n"):
            with self.subTest(text=text), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(text)
        for text in ("related_pin,outputs,slew_ns,load_pf\nCLK,Q,0.0576,0.0648\n",
                     DELAY_TEXT + ",CLK,Q,0.0576,0.0122\n"):
            with self.subTest(text=text), self.assertRaises(unseen.GateError):
                unseen.parse_delay_cases(text)

    def test_garbled_cell_fails(self):
        for cell in ("sg13g2 dfrbp_1", "../sg13g2_dfrbp_1", "cells/sg13g2_dfrbp_1.toml",
                     "1dff", "sg13g2_dfrbp_1;"):
            with self.subTest(cell=cell), self.assertRaisesRegex(unseen.GateError,
                                                                 "not a plain cell name"):
                unseen.parse_constraint_cases(CONSTRAINT_TEXT + f"{cell},D,0.2,0.2,rise\n")
            with self.subTest(cell=cell), self.assertRaisesRegex(unseen.GateError,
                                                                 "not a plain cell name"):
                unseen.parse_delay_cases(DELAY_TEXT + f"{cell},CLK,Q,0.0576,0.0122\n")

    def test_unknown_cell_fails(self):
        points = unseen.parse_constraint_cases(CONSTRAINT_TEXT + "nokit_dff,D,0.2,0.2,rise\n")
        with self.assertRaisesRegex(unseen.GateError, "nokit_dff has no description"):
            unseen.read_cells(points)

    def test_garbled_cell_description_fails(self):
        good = unseen.CELLS / f"{FLOP}.toml"
        cases = {
            "broken": "name = \"nokit_dff\"\n[[pin]\n",
            "renamed": good.read_text(),
            "no clock": good.read_text().replace('clock       = "CLK"', ""),
            "no outputs": good.read_text().replace('direction      = "output"',
                                                   'direction      = "input"'),
        }
        for what, text in cases.items():
            with self.subTest(what=what), tempfile.TemporaryDirectory() as folder:
                (Path(folder) / "nokit_dff.toml").write_text(text)
                with self.assertRaises(unseen.GateError):
                    unseen.read_cell("nokit_dff", folder)

    def test_states_and_labels(self):
        cell = unseen.read_cell(SCAN)
        self.assertEqual({pin: [state.label for state in states]
                          for pin, states in cell.states.items()},
                         {"D": ["D"], "SCD": ["SCD"], "SCE": [STATE_A, STATE_B]})
        self.assertEqual(cell.states["SCE"][1].side, {"D": 0, "SCD": 1})
        self.assertEqual([state.label for state in CELLS[FLOP].states["D"]], ["D"])

    def test_clear_and_preset_arcs(self):
        found = {(arc.pin, arc.output): (arc.timing_type, arc.edge, arc.pin_edge)
                 for arc in unseen.read_cell(SCAN).async_arcs}
        self.assertEqual(found, {("RESET_B", "Q"): ("clear", "fall", "fall"),
                                 ("RESET_B", "Q_N"): ("preset", "rise", "fall"),
                                 ("SET_B", "Q"): ("preset", "rise", "fall"),
                                 ("SET_B", "Q_N"): ("clear", "fall", "fall")})
        self.assertEqual([(arc.output, arc.timing_type) for arc in CELLS[Q_ONLY].async_arcs],
                         [("Q", "clear")])

    def test_garbled_states_and_arcs_fail(self):
        good = (unseen.CELLS / f"{SCAN}.toml").read_text().replace(SCAN, "nokit_dff")
        cases = {
            "unconstrained pin": good.replace('pin  = "SCD"', 'pin  = "RESET_B"'),
            "no pin": good.replace('pin  = "SCD"\n', ""),
            "no side": good.replace("side = { SCE = 1, D = 0 }\n", ""),
            "side is a level": good.replace("side = { SCE = 1, D = 0 }", "side = 1"),
            "level 2": good.replace("side = { D = 1, SCD = 0 }", "side = { D = 2, SCD = 0 }"),
            "level true": good.replace("side = { D = 1, SCD = 0 }",
                                       "side = { D = true, SCD = 0 }"),
            "clock level": good.replace("side = { D = 1, SCD = 0 }",
                                        "side = { D = 1, SCD = 0, CLK = 0 }"),
            "own level": good.replace("side = { D = 1, SCD = 0 }",
                                      "side = { D = 1, SCD = 0, SCE = 1 }"),
            "unknown pin": good.replace("side = { D = 1, SCD = 0 }",
                                        "side = { D = 1, NOKIT_PIN = 0 }"),
            "same state": good.replace("side = { D = 0, SCD = 1 }", "side = { SCD = 0, D = 1 }"),
            "unknown key": good.replace('pin  = "SCD"', 'pin  = "SCD"\nlevel = 1'),
            "clear": good.replace('clear             = "!RESET_B"',
                                  'clear             = "!RESET_B & !SCE"'),
            "clear pin": good.replace('clear             = "!RESET_B"',
                                      'clear             = "!NOKIT_PIN"'),
            "function": good.replace('function       = "IQN"', 'function       = "IQX"'),
            "direction": good.replace('direction      = "output"\nfunction       = "IQN"',
                                      'direction      = "inout"\nfunction       = "IQN"'),
        }
        for what, text in cases.items():
            self.assertNotEqual(text, good, what)
            with self.subTest(what=what), tempfile.TemporaryDirectory() as folder:
                (Path(folder) / "nokit_dff.toml").write_text(text)
                with self.assertRaises(unseen.GateError):
                    unseen.read_cell("nokit_dff", folder)
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "nokit_dff.toml").write_text(good)
            self.assertEqual(len(unseen.read_cell("nokit_dff", folder).async_arcs), 4)

    def test_point_pins_must_belong_to_the_cell(self):
        cells = {SCAN: CELLS[SCAN], FLOP: CELLS[FLOP], Q_ONLY: CELLS[Q_ONLY]}
        unseen.check_pins([unseen.ConstraintPoint(SCAN, "SCE", D("0.1"), D("0.1"), "rise"),
                           unseen.DelayPoint(SCAN, "SET_B", D("0.1"), D("0.01")),
                           unseen.DelayPoint(SCAN, "CLK", D("0.1"), D("0.01"))], cells)
        for point in (unseen.ConstraintPoint(FLOP, "SCE", D("0.1"), D("0.1"), "rise"),
                      unseen.ConstraintPoint(SCAN, "RESET_B", D("0.1"), D("0.1"), "rise"),
                      unseen.DelayPoint(FLOP, "SET_B", D("0.1"), D("0.01")),
                      unseen.DelayPoint(SCAN, "D", D("0.1"), D("0.01")),
                      unseen.DelayPoint(SCAN, "SET_B", D("0.1"), D("0.01"), ("Q", "QX")),
                      unseen.DelayPoint(Q_ONLY, "CLK", D("0.1"), D("0.01"), ("Q_N",))):
            with self.subTest(point=point.label()), self.assertRaises(unseen.GateError):
                unseen.check_pins([point], cells)

    def test_outputs_follow_cell_file(self):
        self.assertEqual(CELLS[FLOP].outputs, ("Q", "Q_N"))
        self.assertEqual(CELLS[Q_ONLY].outputs, ("Q",))
        self.assertEqual(CELLS[Q_ONLY].constrained, ("D",))
        self.assertEqual(CELLS[Q_ONLY].path, unseen.CELLS / f"{Q_ONLY}.toml")

    def test_same_slews_on_two_cells_are_two_points(self):
        points = unseen.parse_constraint_cases(CONSTRAINT_TEXT
                                               + "sg13g2_dfrbpq_1,D,0.1016,0.0186,rise\n")
        self.assertEqual([p.cell for p in points], [FLOP, FLOP, Q_ONLY])

    def test_unknown_edge_fails(self):
        for edge in ("both", "Rise", ""):
            with self.subTest(edge=edge), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(CONSTRAINT_TEXT
                                              + f"sg13g2_dfrbp_1,D,0.2,0.2,{edge}\n")

    def test_non_positive_slew_or_load_fails(self):
        for line in ("sg13g2_dfrbp_1,D,0,0.0186,rise", "sg13g2_dfrbp_1,D,0.1016,-0.0186,rise"):
            with self.subTest(line=line), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(CONSTRAINT_TEXT + line + "\n")
        with self.assertRaises(unseen.GateError):
            unseen.parse_delay_cases(DELAY_TEXT + "sg13g2_dfrbp_1,CLK,Q,0.0576,0\n")

    def test_empty_blank_or_repeated_fails(self):
        cases = ["", "cell,pin,data_slew_ns,clock_slew_ns,edge\n",
                 CONSTRAINT_TEXT + "\nsg13g2_dfrbp_1,D,0.2,0.2,rise\n",
                 CONSTRAINT_TEXT + "sg13g2_dfrbp_1,D,0.1016,0.0186,rise\n"]
        for text in cases:
            with self.subTest(text=text), self.assertRaises(unseen.GateError):
                unseen.parse_constraint_cases(text)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(unseen.GateError):
                unseen.read_text(Path(folder) / "absent.csv", "points")


# ----------------------------------------------------------------------------
# OpenSTA runs per cell
# ----------------------------------------------------------------------------
class PerCellTest(unittest.TestCase):
    POINTS = [unseen.DelayPoint(FLOP, "CLK", D("0.0576"), D("0.0648")),
              unseen.DelayPoint(Q_ONLY, "CLK", D("0.0576"), D("0.0122")),
              unseen.DelayPoint(FLOP, "CLK", D("0.3294"), D("0.0122"))]

    def test_points_group_by_cell_and_pin_in_order(self):
        self.assertEqual(unseen.by_pin(self.POINTS),
                         {(FLOP, "CLK"): [0, 2], (Q_ONLY, "CLK"): [1]})
        self.assertEqual({key: [p.load for p in mine]
                          for key, mine in unseen.pin_points(self.POINTS).items()},
                         {(FLOP, "CLK"): [D("0.0648"), D("0.0122")],
                          (Q_ONLY, "CLK"): [D("0.0122")]})

    def test_values_return_to_their_points(self):
        spread = unseen.per_point(self.POINTS, {(FLOP, "CLK"): finished(["first", "third"]),
                                                (Q_ONLY, "CLK"): finished(["second"])})
        self.assertEqual(spread, [("first", None), ("second", None), ("third", None)])

    def test_failed_run_fails_its_cell_only(self):
        spread = unseen.per_point(self.POINTS,
                                  {(FLOP, "CLK"): finished(["first", "third"]),
                                   (Q_ONLY, "CLK"): finished(error="OpenSTA exit 1")})
        self.assertEqual(spread, [("first", None), (None, "OpenSTA exit 1"), ("third", None)])

    def test_q_only_cell_gets_q_figures(self):
        sta = [({(output, quantity): D("100") for output in ("Q", "Q_N")
                 for quantity in unseen.DELAY_QUANTITIES}, None),
               ({("Q", quantity): D("100") for quantity in unseen.DELAY_QUANTITIES}, None)]
        direct = [finished(values) for values, _ in sta]
        figures = unseen.delay_figures(self.POINTS[:2], CELLS, direct, sta)
        self.assertEqual([figure.name for figure in figures[8:]],
                         ["Q_cell_rise", "Q_cell_fall", "Q_rise_transition", "Q_fall_transition"])
        self.assertEqual(len(figures), 12)
        self.assertTrue(all(unseen.judge(figure).passed for figure in figures))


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
        self.assertEqual(len(points), 10)
        (first, second, last, fourth, fifth, sixth, scan_in, scan_enable, latch_rise,
         latch_fall) = points
        self.assertEqual([point.cell for point in points],
                         [FLOP] * 5 + [Q_ONLY] + [SCAN] * 2 + [LATCH] * 2)
        self.assertEqual([point.pin for point in points], ["D"] * 6 + ["SCD", "SCE"] + ["D"] * 2)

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

        # The Q-only cell at the middle of its first data interval
        self.assertEqual(sixth.data, middle(CONSTRAINT_GRID, 0))
        self.assertEqual(sixth.clock, CONSTRAINT_GRID[0])
        self.assertEqual(sixth.edge, "fall")

        # The scan cell's pins outside the sample, at the middle of the first
        # interval on both axes
        for point in (scan_in, scan_enable):
            self.assertNotIn(point.cell, SAMPLE)
            self.assertEqual((point.data, point.clock), (D("0.04625"), D("0.04625")))
            self.assertEqual(point.data, middle(CONSTRAINT_GRID, 0))
        self.assertEqual({scan_in.edge, scan_enable.edge}, {"rise", "fall"})

        # The latch at the middle of the first interval on both axes, once
        # for each data edge, so that both of its constraint tables are read
        for point in (latch_rise, latch_fall):
            self.assertEqual((point.data, point.clock), (D("0.04625"), D("0.04625")))
            self.assertEqual(point.data, middle(CONSTRAINT_GRID, 0))
        self.assertEqual([latch_rise.edge, latch_fall.edge], ["rise", "fall"])

    def test_scan_enable_point_runs_both_states(self):
        points = unseen.parse_constraint_cases(unseen.CONSTRAINT_CASES.read_text())
        cell = unseen.read_cell(SCAN)
        point = next(point for point in points if point.pin == "SCE")
        self.assertEqual([state.label for state in cell.states[point.pin]],
                         ["SCE(D=1,SCD=0)", "SCE(D=0,SCD=1)"])
        self.assertEqual([state.label for state in cell.states["SCD"]], ["SCD"])

    def test_delay_points(self):
        points = unseen.parse_delay_cases(unseen.DELAY_CASES.read_text())
        self.assertEqual(len(points), 9)
        first, second, last, fourth, fifth, clear, preset, through, enable = points
        self.assertEqual([point.cell for point in points],
                         [FLOP] * 4 + [Q_ONLY] + [SCAN] * 2 + [LATCH] * 2)
        self.assertEqual([point.pin for point in points],
                         ["CLK"] * 5 + ["RESET_B", "SET_B", "D", "GATE"])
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

        # The Q-only cell between grid points on both axes
        self.assertEqual(fifth.slew, middle(DELAY_SLEWS, 0))
        self.assertEqual(interval_of(DELAY_LOADS, fifth.load), 1)

        # One clear and one preset arc on cells outside the sample, between
        # grid points on both axes
        for point in (clear, preset):
            self.assertNotIn(point.cell, SAMPLE)
            self.assertIsNotNone(interval_of(DELAY_SLEWS, point.slew))
            self.assertIsNotNone(interval_of(DELAY_LOADS, point.load))
        types = [unseen.read_cell(point.cell).async_arc(point.pin, output).timing_type
                 for point in (clear, preset) for output in point.outputs]
        self.assertEqual(types, ["clear", "preset"])

        # The latch's arcs from D and from GATE, between grid points on both
        # axes, in the first and second slew intervals
        self.assertEqual(interval_of(DELAY_SLEWS, through.slew), 0)
        self.assertEqual(interval_of(DELAY_SLEWS, enable.slew), 1)
        for point in (through, enable):
            self.assertEqual(point.outputs, ("Q",))
            self.assertIsNotNone(interval_of(DELAY_LOADS, point.load))
        unseen.check_pins([through, enable], {LATCH: CELLS[LATCH]})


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


# The key holds the cell and, for a delay run, the related pin and every
# output asked for, so a run that names an output the cell lacks finds no
# answer
cell = Path(option("--cell")).stem
if arguments[0] == "point":
    key = " ".join(["point", cell, option("--pin"), option("--data-slew"),
                    option("--clock-slew"), option("--edge")])
else:
    outputs = []
    for word in arguments[arguments.index("--output") + 1:]:
        if word.startswith("--"):
            break
        outputs.append(word)
    related = option("--related") if "--related" in arguments else "CLK"
    key = " ".join(["delay", cell, related, option("--slew"), option("--load"), *outputs])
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

    # Every state but the larger answers this much less, which would miss
    # the bound if the gate took it
    STATE_GAP = D("12")

    @classmethod
    def setUpClass(cls):
        cls.liberty = kit_library()
        cls.constraint_points = unseen.parse_constraint_cases(
            unseen.CONSTRAINT_CASES.read_text())
        cls.delay_points = unseen.parse_delay_cases(unseen.DELAY_CASES.read_text())
        cls.cells = unseen.read_cells(cls.constraint_points + cls.delay_points)
        with tempfile.TemporaryDirectory() as folder:
            cls.sta_constraints = cls.lookups(cls.constraint_points, Path(folder),
                                              lambda cell, pin, points, work, name:
                                              unseen.sta_constraints(cls.liberty, cell, pin,
                                                                     points, work, name))
            cls.sta_delays = cls.lookups(cls.delay_points, Path(folder),
                                         lambda cell, pin, points, work, name:
                                         unseen.sta_delays(cls.liberty, cell, cell.outputs,
                                                           points, work, name, pin))

    @classmethod
    def lookups(cls, points, work, query):
        found = [None] * len(points)
        for (cell, pin), indices in unseen.by_pin(points).items():
            values = query(cls.cells[cell], pin, [points[index] for index in indices], work,
                           f"sta_{cell}_{pin}")
            for index, value in zip(indices, values):
                found[index] = value
        return found

    def answers(self, larger=0, pins=None, scales=None, cells=None, **offsets):
        """Answers of every run. State number 'larger' of a pin with several
        states answers OpenSTA's value plus the offset, and the others
        STATE_GAP less. The offsets given apply to the pins and cells given,
        or to every one, and scales to single delay tables by (related pin,
        output, quantity)."""
        given = {name: D(value) for name, value in offsets.items()}
        found = {}
        for point, sta in zip(self.constraint_points, self.sta_constraints):
            chosen = ((pins is None or point.pin in pins)
                      and (cells is None or point.cell in cells))
            mine = {**self.OFFSETS, **(given if chosen else {})}
            states = self.cells[point.cell].states[point.pin]
            for number_, state in enumerate(states):
                text = (f"data_slew_ns = {point.data}\nclock_slew_ns = {point.clock}\n"
                        f"edge = {point.edge}\n")
                for search, _, check, _ in unseen.SEARCHES:
                    value = sta[f"{check}_{point.edge}"] + mine[search]
                    if len(states) > 1 and number_ != larger:
                        value -= self.STATE_GAP
                    text += (f"{search}_ps = {value:.3f}\n{search}_ok = 1\n"
                             f"{search}_at_window_end = 0\n")
                found[self.point_key(point, state.label)] = text + "runs = 60\n"
        for point, sta in zip(self.delay_points, self.sta_delays):
            found[self.delay_key(point)] = self.delay_text(point, sta, scales or {})
        return {key: {"stdout": text, "stderr": "", "status": 0}
                for key, text in found.items()}

    def delay_text(self, point, sta, scales):
        cell = self.cells[point.cell]
        if point.pin == cell.clock or cell.latch:
            return "".join(f"{output}_{quantity}_ps = "
                           f"{sta[(output, quantity)] * scales.get((point.pin, output, quantity), self.DELAY_SCALE):.3f}\n"
                           for output in point.outputs_of(cell)
                           for quantity in unseen.DELAY_QUANTITIES)
        text = ""
        for arc in unseen.async_arcs_of(cell, point.pin, point.outputs_of(cell)):
            for quantity in arc.quantities:
                scale = scales.get((point.pin, arc.output, quantity), self.DELAY_SCALE)
                text += f"{arc.output}_{quantity}_ps = {sta[(arc.output, quantity)] * scale}\n"
            text += f"{arc.output}_slowest_state = CLK=1 data=0\n"
        return text

    @staticmethod
    def point_key(point, label=None):
        return f"point {point.cell} {label or point.pin} {point.data} {point.clock} {point.edge}"

    def delay_key(self, point):
        outputs = " ".join(point.outputs_of(self.cells[point.cell]))
        return f"delay {point.cell} {point.pin} {point.slew} {point.load} {outputs}"

    def point_answer(self, answers, index):
        point = self.constraint_points[index]
        return point, answers[self.point_key(point)]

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

        # One clear and one preset point, named by timing type
        clear = [line for line in lines if f" {SCAN}/RESET_B:" in line]
        preset = [line for line in lines if f" {SCAN}/SET_B:" in line]
        self.assertEqual([line.split()[1] for line in clear + preset],
                         ["clear_Q_cell_fall", "clear_Q_fall_transition",
                          "preset_Q_cell_rise", "preset_Q_rise_transition"])
        self.assertEqual([line.endswith(" [slowest CLK=1 data=0]") for line in clear + preset],
                         [True, False, True, False])
        self.assertEqual(lines[-1], "88 passed, 0 failed")
        self.assertEqual(sum(line.startswith("PASS ") for line in lines), 88)
        self.assertTrue(any(line.startswith("worst min_dq 4.0") for line in lines))
        self.assertTrue(any(line.startswith("worst glitch 3.0") for line in lines))
        self.assertTrue(any(line.startswith("worst pushout_setup 2.5") for line in lines))
        self.assertTrue(any(line.startswith("worst pushout_hold 1.5") for line in lines))
        self.assertTrue(any(line.startswith("worst delay 3.84") for line in lines))
        self.check_latch_figures(lines)

    def test_pushout_just_inside_bound_passes(self):
        status, lines = self.run_gate(self.answers(pushout_setup="4.99", pushout_hold="-4.99"))
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "88 passed, 0 failed")
        self.assertTrue(any(line.startswith("worst pushout_setup 4.99") for line in lines))
        self.assertTrue(any(line.startswith("worst pushout_hold 4.99") for line in lines))

    def test_pushout_just_past_bound_fails(self):
        for search, offset in (("pushout_setup", "5.01"), ("pushout_setup", "-5.01"),
                               ("pushout_hold", "5.01"), ("pushout_hold", "-5.01")):
            with self.subTest(search=search, offset=offset):
                status, lines = self.run_gate(self.answers(**{search: offset}))
                self.assertEqual(status, 1)
                self.assertEqual(lines[-1], "78 passed, 10 failed")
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
        self.assertEqual(lines[-1], "87 passed, 1 failed")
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
                self.assertEqual(lines[-1], "87 passed, 1 failed")
                self.assertFailLine(lines, f"{search}_{point.edge}", point, reason)

    def test_missing_pushout_value_fails_gate(self):
        answers = self.answers()
        point, answer = self.point_answer(answers, 1)
        answer["stdout"] = "".join(line + "\n" for line in answer["stdout"].splitlines()
                                   if not line.startswith("pushout_setup_ps "))
        status, lines = self.run_gate(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "87 passed, 1 failed")
        self.assertFailLine(lines, f"pushout_setup_{point.edge}", point, "no pushout_setup_ps")
        self.assertIn("worst pushout_setup 2.500 ps (1 of 10 figures without a value)", lines)

    def test_garbled_pushout_value_fails_gate(self):
        answers = self.answers()
        point, answer = self.point_answer(answers, 3)
        answer["stdout"] = replaced(answer["stdout"], "pushout_hold_ps", "-48.6.3")
        status, lines = self.run_gate(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "87 passed, 1 failed")
        self.assertFailLine(lines, f"pushout_hold_{point.edge}", point, "not a number")

    def test_failed_slipcq_run_fails_gate(self):
        answers = self.answers()
        point = self.delay_points[0]
        answers[self.delay_key(point)] = {
            "stdout": "", "stderr": "error: Q: timestep too small\n", "status": 1}
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "80 passed, 8 failed")
        self.assertTrue(any("timestep too small" in line for line in lines))

    def test_garbled_slipcq_output_fails_gate(self):
        answers = self.answers()
        point, answer = self.point_answer(answers, 0)
        answer["stdout"] = answer["stdout"].replace("\nsetup_ok = 1", "\nsetup_ok 1")
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "84 passed, 4 failed")

    def test_failing_sta_script_fails_gate(self):
        status, lines = self.run_gate(self.answers(), liberty=GARBLED, pushout_liberty=GARBLED)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 88 failed")

    def test_failing_sta_on_pushout_library_only(self):
        status, lines = self.run_gate(self.answers(), pushout_liberty=GARBLED)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "68 passed, 20 failed")
        failed = [line for line in lines if line.startswith("FAIL ")]
        self.assertEqual(len(failed), 20)
        self.assertTrue(all(line.startswith("FAIL pushout_") and "pushout library: OpenSTA"
                            in line for line in failed), failed)
        self.assertTrue(any(line.startswith("worst min_dq 4.0") for line in lines))
        self.assertTrue(any(line.startswith("worst glitch 3.0") for line in lines))
        self.assertIn("worst pushout_setup - ps (10 of 10 figures without a value)", lines)
        self.assertIn("worst pushout_hold - ps (10 of 10 figures without a value)", lines)

    def test_chosen_checks_from_opensta(self):
        point = self.constraint_points[0]
        with tempfile.TemporaryDirectory() as folder:
            found = unseen.sta_constraints(self.liberty, self.cells[point.cell], "D", [point],
                                           Path(folder), "chosen", ("hold_fall",))
            self.assertEqual(list(found[0]), ["hold_fall"])
            self.assertEqual(found[0]["hold_fall"], self.sta_constraints[0]["hold_fall"])
            with self.assertRaisesRegex(unseen.GateError, "nokit_check"):
                unseen.sta_constraints(self.liberty, self.cells[point.cell], "D", [point],
                                       Path(folder), "unknown", ("nokit_check",))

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
            path.write_text(CONSTRAINT_TEXT + "sg13g2_dfrbp_1,D,0.1016,0.0186,sideways\n")
            status, lines = self.run_gate(self.answers(), extra=["--constraint-cases", str(path)])
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_point_file_without_cell_column_fails_gate(self):
        old = "data_slew_ns,clock_slew_ns,edge\n0.1016,0.0186,rise\n"
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "points.csv"
            path.write_text(old)
            status, lines = self.run_gate(self.answers(), extra=["--constraint-cases", str(path)])
        self.assertEqual(status, 2)
        self.assertEqual(lines, ["0 passed, 1 failed"])

    def test_unknown_cell_fails_gate(self):
        for option, text in (("--constraint-cases",
                              CONSTRAINT_TEXT + "nokit_dff,D,0.2,0.2,rise\n"),
                             ("--delay-cases", DELAY_TEXT + "nokit_dff,CLK,Q,0.0576,0.0122\n")):
            with self.subTest(option=option), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "points.csv"
                path.write_text(text)
                err = io.StringIO()
                with contextlib.redirect_stderr(err):
                    status, lines = self.run_gate(self.answers(), extra=[option, str(path)])
                self.assertEqual(status, 2)
                self.assertEqual(lines, ["0 passed, 1 failed"])

    def test_q_only_cell_names_no_q_n(self):
        status, lines = self.run_gate(self.answers())
        self.assertEqual(status, 0, lines)
        mine = [line for line in lines if f" {Q_ONLY}/" in line]
        self.assertEqual(len(mine), 8)
        self.assertFalse(any(" Q_N_" in line for line in mine), mine)
        self.assertEqual(sum(line.startswith("PASS Q_") for line in mine), 4)

    def scan_enable_lines(self, lines):
        point = next(point for point in self.constraint_points if point.pin == "SCE")
        return point, [line for line in lines if f" {point.label()} " in line]

    def test_scan_enable_in_both_state_orders(self):
        # Either state is the larger, with its setup just past the bound and
        # its hold just inside
        for larger in (0, 1):
            with self.subTest(larger=larger):
                status, lines = self.run_gate(self.answers(larger, ("SCE",), setup="-5.01",
                                                           hold="4.99"))
                self.assertEqual(status, 1)
                self.assertEqual(lines[-1], "87 passed, 1 failed")
                point, mine = self.scan_enable_lines(lines)
                self.assertEqual(len(mine), 4)
                for line in mine:
                    self.assertIn(f" [{STATE_A} ", line)
                    self.assertIn(f", {STATE_B} ", line)
                self.assertFailLine(lines, f"setup_{point.edge}", point, STATE_B)
                hold = next(line for line in mine if line.startswith("PASS hold_"))
                self.assertRegex(hold, r" \+4\.990 5\.000 \[")

    def test_failed_state_and_async_output_without_state(self):
        answers = self.answers()
        point = next(point for point in self.constraint_points if point.pin == "SCE")
        answers[self.point_key(point, STATE_B)] = {
            "stdout": "", "stderr": f"error: no constrained pin or state {STATE_B}\n",
            "status": 1}
        preset = next(point for point in self.delay_points if point.pin == "SET_B")
        answer = answers[self.delay_key(preset)]
        answer["stdout"] = answer["stdout"].replace("Q_slowest_state = CLK=1 data=0\n", "")
        status, lines = self.run_gate(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "82 passed, 6 failed")
        for search, _, _, _ in unseen.SEARCHES:
            self.assertFailLine(lines, f"{search}_{point.edge}", point,
                                f"{STATE_B}: slipcq exit 1: error: no constrained pin or state")
        for quantity in ("cell_rise", "rise_transition"):
            self.assertFailLine(lines, f"preset_Q_{quantity}", preset, "no Q_slowest_state")

    def test_clear_and_preset_at_and_past_bound(self):
        # 1.0526 and 0.9524 times OpenSTA's value are inside 5 % of the
        # direct value, 1.0527 and 0.9523 times just past it
        for scales, failed in (({("RESET_B", "Q", "cell_fall"): D("1.0526"),
                                 ("SET_B", "Q", "cell_rise"): D("0.9523")},
                                "preset_Q_cell_rise"),
                               ({("RESET_B", "Q", "cell_fall"): D("1.0527"),
                                 ("SET_B", "Q", "cell_rise"): D("0.9524")},
                                "clear_Q_cell_fall")):
            with self.subTest(failed=failed):
                status, lines = self.run_gate(self.answers(scales=scales))
                self.assertEqual(status, 1)
                self.assertEqual(lines[-1], "87 passed, 1 failed")
                self.assertEqual([line.split()[1] for line in lines if line.startswith("FAIL ")],
                                 [failed])
                self.assertIn("worst delay 5.006 %" if failed.startswith("clear")
                              else "worst delay 5.009 %", lines)

    def latch_lines(self, lines):
        return [line for line in lines if f" {LATCH}/" in line]

    def check_latch_figures(self, lines):
        mine = self.latch_lines(lines)
        constraints = [f"{search}_{edge}" for edge in ("rise", "fall")
                       for search, _, _, _ in unseen.SEARCHES]
        delays = [f"{prefix}Q_{quantity}" for prefix in ("combinational_", "")
                  for quantity in unseen.DELAY_QUANTITIES]
        self.assertEqual([line.split()[1] for line in mine], constraints + delays)
        self.assertTrue(all(line.startswith("PASS ") for line in mine), mine)
        self.assertFalse(any("[slowest" in line for line in mine), mine)
        self.assertTrue(all(f" {LATCH}/D:0.0576,0.0312 " in line
                            for line in mine if " combinational_" in line))
        self.assertTrue(all(f" {LATCH}/GATE:0.1353,0.0122 " in line
                            for line in mine if line.split()[1].startswith("Q_")))

    def test_latch_worst_in_both_orders(self):
        # The latch's points come last, so its errors are the worst in one
        # run, each just inside its bound, and the flip-flops' earlier ones
        # in the other
        runs = ((("4.9", "4.99", "1.0526", "0.9524"), ("4.900", "4.990", "4.998")),
                (("3.5", "-2.0", "1.02", "1.02"), ("4.000", "3.000", "3.84")))
        for (setup, hold, through, enable), worst in runs:
            with self.subTest(setup=setup):
                status, lines = self.run_gate(self.answers(
                    cells=(LATCH,), setup=setup, hold=hold,
                    scales={("D", "Q", "cell_rise"): D(through),
                            ("GATE", "Q", "cell_fall"): D(enable)}))
                self.assertEqual((status, lines[-1]), (0, "88 passed, 0 failed"), lines)
                for criterion, value in zip(("min_dq", "glitch", "delay"), worst):
                    self.assertTrue(any(line.startswith(f"worst {criterion} {value}")
                                        for line in lines), lines)

    def test_latch_past_bound_fails(self):
        past = self.answers(cells=(LATCH,), hold="-5.01",
                            scales={("D", "Q", "cell_rise"): D("1.0527"),
                                    ("GATE", "Q", "cell_fall"): D("0.9523")})
        status, lines = self.run_gate(past)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "84 passed, 4 failed")
        self.assertEqual([line.split()[1] for line in lines if line.startswith("FAIL ")],
                         ["hold_rise", "hold_fall", "combinational_Q_cell_rise", "Q_cell_fall"])
        self.assertTrue(all(f" {LATCH}/" in line for line in lines if line.startswith("FAIL ")))

    def test_garbled_or_missing_latch_answer_fails(self):
        answers = self.answers()
        through, enable = [point for point in self.delay_points if point.cell == LATCH]
        answer = answers[self.delay_key(through)]
        answer["stdout"] = "".join(line + "\n" for line in answer["stdout"].splitlines()
                                   if not line.startswith("Q_cell_fall_ps "))
        answer = answers[self.delay_key(enable)]
        answer["stdout"] = replaced(answer["stdout"], "Q_rise_transition_ps", "fast")
        falling = next(point for point in self.constraint_points
                       if point.cell == LATCH and point.edge == "fall")
        answers[self.point_key(falling)] = {"stdout": "", "stderr": "error: timestep too small\n",
                                            "status": 1}
        status, lines = self.run_gate(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "76 passed, 12 failed")
        failed = [line for line in lines if line.startswith("FAIL ")]
        self.assertTrue(all(f" {LATCH}/" in line for line in failed), failed)
        self.assertEqual(sum("no Q_cell_fall_ps" in line for line in failed), 4)
        self.assertEqual(sum("is not a number" in line for line in failed), 4)
        self.assertEqual(sum("timestep too small" in line for line in failed), 4)

    def test_unknown_pin_in_point_file_fails_gate(self):
        for option, row in (("--constraint-cases", f"{FLOP},SCE,0.2,0.2,rise"),
                            ("--constraint-cases", f"{LATCH},GATE,0.2,0.2,fall"),
                            ("--delay-cases", f"{FLOP},SET_B,Q,0.0576,0.0122"),
                            ("--delay-cases", f"{SCAN},SCE,Q,0.0576,0.0122"),
                            ("--delay-cases", f"{Q_ONLY},RESET_B,Q_N,0.0576,0.0122"),
                            ("--delay-cases", f"{LATCH},CLK,Q,0.0576,0.0122"),
                            ("--delay-cases", f"{LATCH},D,Q_N,0.0576,0.0122")):
            text = (CONSTRAINT_TEXT if option == "--constraint-cases" else DELAY_TEXT) + row + "\n"
            with self.subTest(text=text), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "points.csv"
                path.write_text(text)
                with contextlib.redirect_stderr(io.StringIO()):
                    status, lines = self.run_gate(self.answers(), extra=[option, str(path)])
                self.assertEqual((status, lines), (2, ["0 passed, 1 failed"]))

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
    return run_tests(sys.modules[__name__])


if __name__ == "__main__":
    sys.exit(main())
