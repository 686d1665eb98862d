#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_timed_paths.py -- parsing and comparison tests of the timed-path gate
# ----------------------------------------------------------------------------
import contextlib
import functools
import io
import json
import os
import re
import subprocess
import sys
import tempfile
import unittest
from decimal import Decimal as D
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import timed_paths  # noqa: E402
from gate_common import run_tests  # noqa: E402

ROOT    = Path(__file__).resolve().parents[2]
GARBLED = ROOT / "tests" / "cases" / "sta" / "garbled.lib"
REPORT  = ROOT / "tests" / "cases" / "sta" / "timed_path_report.txt"
ASYNC_REPORT = ROOT / "tests" / "cases" / "sta" / "timed_path_scan_async_report.txt"

REFERENCE = "sg13g2_dfrbp_1"
DOUBLE    = "sg13g2_dfrbp_2"
Q_ONLY    = "sg13g2_dfrbpq_1"
SCAN      = "sg13g2_sdfbbp_1"
LATCH     = "sg13g2_dlhq_1"
BUFFER    = "sg13g2_buf_1"
INVERTER  = "sg13g2_inv_1"


def case(slew, load, kind="flop", launch=REFERENCE, capture=REFERENCE, buffer="none"):
    return timed_paths.Case(D(slew), D(load), kind, launch, capture, buffer)


# Cases of the recorded report
REPORT_CASES = [
    case("0.25", "0"),
    case("1.0", "0.05"),
    case("0.25", "0.01", "data_fanout", buffer=BUFFER),
    case("0.5", "0", "clock_fanout", buffer=BUFFER),
]

# Cases of the recorded report of scan and asynchronous paths, which the
# script wrote from the kit's own flip-flops, buffer and inverter
ASYNC_CASES = [
    case("0.25", "0", "scan", SCAN, SCAN),
    case("0.25", "0.01", "reset_q", buffer=INVERTER),
    case("0.25", "0", "reset_q_n", buffer=INVERTER),
    case("0.5", "0", "set_q_n", SCAN, REFERENCE, BUFFER),
]

# Latch paths timed live on the kit's own cells
LATCH_CASES = [
    case("0.25", "0", "latch", REFERENCE, LATCH),
    case("0.25", "0.05", "latch", DOUBLE, LATCH),
]

CASES_TEXT = """\
path,launch,capture,buffer,launch_slew_ns,wire_load_pf
flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,0.25,0
flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,1.0,0.05
flop,sg13g2_dfrbp_2,sg13g2_dfrbpq_1,none,0.25,0
data_fanout,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_buf_1,0.25,0
clock_fanout,sg13g2_dfrbpq_1,sg13g2_dfrbp_2,sg13g2_buf_1,0.25,0
scan,sg13g2_sdfbbp_1,sg13g2_sdfbbp_1,none,0.25,0
reset_q_n,sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_inv_1,0.5,0.01
set_q,sg13g2_sdfbbp_1,sg13g2_dfrbpq_1,sg13g2_buf_1,0.25,0
"""

LIBERTY_TEXT = """\
/* header { with a brace } */
library (demo) {
  time_unit : "1ns";
  lu_table_template (delay) {
    variable_1 : "input_net_transition";
  }
  cell (alpha) {
    area : 1.0;
    pin (A) { direction : input; }
  }
  cell ("beta") {
    pin (B) { function : "{odd}"; }
  }
}
"""


def figure(sta, spice, name="arrival_rise/a"):
    return timed_paths.Figure(name, D(sta), D(spice))


def verdict(sta, spice):
    return timed_paths.judge(figure(sta, spice))


def recorded():
    return REPORT.read_text()


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AssertionError("PDK_ROOT is not set")
    return Path(pdk_root)


def kit_text():
    path = kit_root() / timed_paths.KIT_LIBERTY
    if not path.is_file():
        raise AssertionError(f"kit library {timed_paths.KIT_LIBERTY} is not under PDK_ROOT")
    return path.read_text()


# Extracts of the kit library are made once, because reading it takes
# about a second
@functools.cache
def kit_extract(cells):
    return timed_paths.cell_library(kit_text(), list(cells))


def kit_flop_library(folder, edit=None):
    """The kit's four flip-flops and its latch alone, renamed so that they
    stand beside the kit's buffer library. It serves as a library under
    test, and edit may change its text."""
    text = kit_extract(tuple(timed_paths.FLOPS) + tuple(timed_paths.LATCHES))
    text = re.sub(r"^library \(\w+\)", "library (kit_flops)", text, count=1, flags=re.M)
    if edit:
        text = edit(text)
    path = Path(folder) / "kit_flops.lib"
    path.write_text(text)
    return path


def kit_buffer_library(folder):
    path = Path(folder) / "kit_buffers.lib"
    path.write_text(kit_extract((BUFFER, INVERTER)))
    return path


def group_end(text, start):
    """Index just past the group whose head starts at start"""
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return index + 1
    raise AssertionError("group is not closed")


def latch_without(timing_type):
    """Edit that removes the latch's timing group of the given type"""
    def edit(text):
        start = re.search(r'cell \("?sg13g2_dlhq_1"?\)', text).end()
        found = re.compile(rf'timing_type : "?{timing_type}"?;').search(text, start)
        if not found:
            raise AssertionError(f"no {timing_type} group on sg13g2_dlhq_1 in the kit library")
        head = text.rindex("timing ()", start, found.start())
        return text[:head] + text[group_end(text, head):]
    return edit


def typed_by_pin(text):
    """The kit's RESET_B to Q_N group of sg13g2_dfrbp_1 typed clear after its
    pin instead of its output's new level. OpenSTA builds no arc from it."""
    start = re.search(r'cell \("?sg13g2_dfrbp_1"?\)', text).end()
    output = re.compile(r'pin \("?Q_N"?\)').search(text, start).end()
    found = re.compile(r'timing_type : "?preset"?;').search(text, output)
    if not found or text.find("cell (", start, found.start()) >= 0:
        raise AssertionError("no preset group on Q_N of sg13g2_dfrbp_1 in the kit library")
    return text[:found.start()] + "timing_type : clear;" + text[found.end():]


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
class SpiceinitTest(unittest.TestCase):
    def test_copy_asks_for_one_thread(self):
        with tempfile.TemporaryDirectory() as folder:
            kit = Path(folder) / "kit.spiceinit"
            kit.write_text("osdi 'psp103.osdi'")
            timed_paths.copy_spiceinit(kit, Path(folder))
            self.assertEqual((Path(folder) / ".spiceinit").read_text().splitlines(),
                             ["osdi 'psp103.osdi'", "set num_threads=1"])


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------
class BoundTest(unittest.TestCase):
    def test_just_inside_passes(self):
        for sta in ("109.99", "90.01", "110.0", "90.0"):
            with self.subTest(sta=sta):
                self.assertTrue(verdict(sta, "100.0").passed)

    def test_just_past_fails(self):
        for sta in ("110.001", "89.999", "110.01", "89.99"):
            with self.subTest(sta=sta):
                self.assertFalse(verdict(sta, "100.0").passed)

    def test_bound_follows_ngspice_value(self):
        self.assertTrue(verdict("21.99", "20.0").passed)
        self.assertFalse(verdict("22.01", "20.0").passed)
        self.assertFalse(verdict("440.01", "400.0").passed)
        self.assertFalse(verdict("400.0", "363.6").passed)

    def test_percent_is_signed(self):
        self.assertEqual(verdict("105", "100").percent, D("5"))
        self.assertEqual(verdict("95", "100").percent, D("-5"))

    def test_non_positive_ngspice_value_fails(self):
        self.assertFalse(verdict("0", "0").passed)
        self.assertFalse(verdict("-1", "-1").passed)

    def test_problem_or_missing_value_fails(self):
        self.assertFalse(timed_paths.judge(timed_paths.Figure("n", D("1"), D("1"), "bad")).passed)
        self.assertFalse(timed_paths.judge(timed_paths.Figure("n", D("1"))).passed)
        self.assertFalse(timed_paths.judge(timed_paths.Figure("n", spice=D("1"))).passed)


# ----------------------------------------------------------------------------
# Worst error and report
# ----------------------------------------------------------------------------
class WorstTest(unittest.TestCase):
    def report_of(self, figures):
        out = io.StringIO()
        counts = timed_paths.report(figures, out)
        return counts, out.getvalue().splitlines()

    def test_greatest_magnitude_in_both_orders(self):
        small = figure("102", "100", "arrival_rise/small")
        large = figure("95", "100", "arrival_rise/large")
        slew_small = figure("20.2", "20", "slew_rise/small")
        slew_large = figure("21.6", "20", "slew_rise/large")
        for figures in ([small, large, slew_small, slew_large],
                        [large, small, slew_large, slew_small]):
            judged = [(item, timed_paths.judge(item)) for item in figures[:2]]
            self.assertIs(timed_paths.worst(judged)[0], large)
            (passed, failed), lines = self.report_of(figures)
            self.assertIn("worst arrival -5.00 % arrival_rise/large", lines)
            self.assertIn("worst slew +8.00 % slew_rise/large", lines)
            self.assertEqual((passed, failed), (4, 0))
            self.assertEqual(lines[-1], "4 passed, 0 failed")

    def test_worst_arrival_spans_new_paths_in_both_orders(self):
        reference = figure("263", "262", "arrival_rise/0.25ns/0fF")
        clock = figure("161", "148", "arrival_rise/clock-buf_1-4xdfrbp_1/CLK/0.25ns/0fF")
        for figures in ([reference, clock], [clock, reference]):
            (passed, failed), lines = self.report_of(figures)
            self.assertIn("worst arrival +8.78 % "
                          "arrival_rise/clock-buf_1-4xdfrbp_1/CLK/0.25ns/0fF", lines)
            self.assertEqual((passed, failed), (2, 0))

    def test_result_lines(self):
        (_, _), lines = self.report_of([figure("110.01", "100"), figure("104", "100")])
        self.assertEqual(lines[0], "FAIL arrival_rise/a 110.010 100.000 +10.01 10%")
        self.assertEqual(lines[1], "PASS arrival_rise/a 104.000 100.000 +4.00 10%")
        self.assertEqual(lines[-1], "1 passed, 1 failed")

    def test_fanout_arrival_just_past_bound_fails(self):
        name = "arrival_fall/dfrbp_1-buf_1-4xdfrbp_1/0.25ns/0fF"
        (passed, failed), lines = self.report_of([figure("110.001", "100", name)])
        self.assertEqual((passed, failed), (0, 1))
        self.assertEqual(lines[0], f"FAIL {name} 110.001 100.000 +10.00 10%")

    def test_asynchronous_arrivals_just_past_bound_fail(self):
        output = "arrival_rise/RESET_B-dfrbp_1-Q_N-inv_1-dfrbp_1/Q_N/0.25ns/0fF"
        capture = "arrival_fall/RESET_B-dfrbp_1-Q_N-inv_1-dfrbp_1/D/0.25ns/0fF"
        for sta in ("110.001", "89.999"):
            with self.subTest(sta=sta):
                (passed, failed), lines = self.report_of([figure(sta, "100", output),
                                                          figure("110", "100", capture)])
                self.assertEqual((passed, failed), (1, 1))
                self.assertTrue(lines[0].startswith(f"FAIL {output} {sta} 100.000 "))
                self.assertTrue(lines[1].startswith(f"PASS {capture} "))

    def test_scan_arrival_just_past_bound_fails(self):
        name = "arrival_rise/scan-sdfbbp_1-sdfbbp_1/0.25ns/0fF"
        (passed, failed), lines = self.report_of([figure("90", "100", name),
                                                  figure("110.001", "100", name)])
        self.assertEqual((passed, failed), (1, 1))
        self.assertIn(f"worst arrival +10.00 % {name}", lines)

    def test_latch_arrivals_just_past_bound_fail(self):
        data = "arrival_rise/dfrbp_1-dlhq_1-dfrbp_1/D/0.25ns/0fF"
        output = "arrival_rise/dfrbp_1-dlhq_1-dfrbp_1/Q/0.25ns/0fF"
        for sta in ("110.001", "89.999"):
            with self.subTest(sta=sta):
                (passed, failed), lines = self.report_of([figure("110", "100", data),
                                                          figure(sta, "100", output)])
                self.assertEqual((passed, failed), (1, 1))
                self.assertTrue(lines[0].startswith(f"PASS {data} "))
                self.assertTrue(lines[1].startswith(f"FAIL {output} {sta} 100.000 "))

    def test_worst_arrival_spans_latch_paths_in_both_orders(self):
        data = figure("266", "264", "arrival_rise/dfrbp_1-dlhq_1-dfrbp_1/D/0.25ns/0fF")
        output = figure("420", "436", "arrival_rise/dfrbp_1-dlhq_1-dfrbp_1/Q/0.25ns/0fF")
        for figures in ([data, output], [output, data]):
            (passed, failed), lines = self.report_of(figures)
            self.assertIn("worst arrival -3.67 % "
                          "arrival_rise/dfrbp_1-dlhq_1-dfrbp_1/Q/0.25ns/0fF", lines)
            self.assertEqual((passed, failed), (2, 0))

    def test_latch_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            sta = timed_paths.run_sta("sta", kit_flop_library(folder), LATCH_CASES[:1],
                                      Path(folder))
        runs = {(0, "rise"): (D("270"), D("440")), (0, "fall"): "path_1_fall: failed"}
        figures = timed_paths.figures_of(LATCH_CASES[:1], sta, None, runs)
        self.assertEqual([item.name for item in figures], [
            "arrival_rise/dfrbp_1-dlhq_1-dfrbp_1/D/0.25ns/0fF",
            "arrival_rise/dfrbp_1-dlhq_1-dfrbp_1/Q/0.25ns/0fF",
            "arrival_fall/dfrbp_1-dlhq_1-dfrbp_1/D/0.25ns/0fF",
            "arrival_fall/dfrbp_1-dlhq_1-dfrbp_1/Q/0.25ns/0fF",
        ])
        self.assertEqual([(item.sta, item.spice) for item in figures[:2]],
                         [(sta[(0, "rise")].arrival_ps, D("270")),
                          (sta[(0, "rise")].latched_ps, D("440"))])
        self.assertEqual([item.name for item in figures if item.problem],
                         [item.name for item in figures[2:]])

    def test_worst_arrival_spans_asynchronous_paths_in_both_orders(self):
        reference = figure("263", "262", "arrival_rise/0.25ns/0fF")
        reset = figure("319.8", "291", "arrival_rise/RESET_B-dfrbp_1-Q_N-inv_1-dfrbp_1/Q_N/"
                                       "0.25ns/0fF")
        for figures in ([reference, reset], [reset, reference]):
            (passed, failed), lines = self.report_of(figures)
            self.assertIn("worst arrival +9.90 % arrival_rise/RESET_B-dfrbp_1-Q_N-inv_1-"
                          "dfrbp_1/Q_N/0.25ns/0fF", lines)
            self.assertEqual((passed, failed), (2, 0))

    def test_asynchronous_figures(self):
        sta = timed_paths.parse_sta(ASYNC_REPORT.read_text(), ASYNC_CASES)
        runs = {(0, "rise"): (D("360"), D("20"), None), (0, "fall"): (D("310"), D("18"), None),
                (1, "assert"): (D("380"), D("350")), (2, "assert"): "path_3_assert: failed",
                (3, "assert"): (D("280"), D("220"))}
        figures = timed_paths.figures_of(ASYNC_CASES, sta, None, runs)
        self.assertEqual([item.name for item in figures], [
            "arrival_rise/scan-sdfbbp_1-sdfbbp_1/0.25ns/0fF",
            "slew_rise/scan-sdfbbp_1-sdfbbp_1/0.25ns/0fF",
            "arrival_fall/scan-sdfbbp_1-sdfbbp_1/0.25ns/0fF",
            "slew_fall/scan-sdfbbp_1-sdfbbp_1/0.25ns/0fF",
            "arrival_fall/RESET_B-dfrbp_1-Q-inv_1-dfrbp_1/Q/0.25ns/10fF",
            "arrival_rise/RESET_B-dfrbp_1-Q-inv_1-dfrbp_1/D/0.25ns/10fF",
            "arrival_rise/RESET_B-dfrbp_1-Q_N-inv_1-dfrbp_1/Q_N/0.25ns/0fF",
            "arrival_fall/RESET_B-dfrbp_1-Q_N-inv_1-dfrbp_1/D/0.25ns/0fF",
            "arrival_fall/SET_B-sdfbbp_1-Q_N-buf_1-dfrbp_1/Q_N/0.5ns/0fF",
            "arrival_fall/SET_B-sdfbbp_1-Q_N-buf_1-dfrbp_1/D/0.5ns/0fF",
        ])
        self.assertEqual([(item.sta, item.spice) for item in figures[4:6]],
                         [(D("377.241"), D("350")), (D("407.656"), D("380"))])
        self.assertEqual([item.name for item in figures if item.problem],
                         [item.name for item in figures[6:8]])

        figures = timed_paths.figures_of(ASYNC_CASES, None, "found no path", runs)
        self.assertTrue(all(item.problem for item in figures))
        self.assertFalse(any(timed_paths.judge(item).passed for item in figures))

    def test_figure_without_value_is_counted(self):
        good = figure("101", "100")
        lost = timed_paths.Figure("arrival_fall/b", problem="ngspice: t_stage failed")
        (passed, failed), lines = self.report_of([good, lost])
        self.assertEqual((passed, failed), (1, 1))
        self.assertIn("FAIL arrival_fall/b - - - 10% (ngspice: t_stage failed)", lines)
        self.assertIn("worst arrival +1.00 % arrival_rise/a (1 of 2 figures without a value)",
                      lines)
        self.assertIn("worst slew - %", lines)

    def test_slew_over_bound_is_a_listed_miss(self):
        slow = figure("110.01", "100", "slew_rise/a")
        (passed, failed), lines = self.report_of([slow, figure("101", "100")])
        self.assertEqual((passed, failed), (1, 0))
        self.assertIn("MISS slew_rise/a 110.010 100.000 +10.01 10%", lines)
        self.assertIn("1 listed misses (slew at the capture pin, design review row 15)", lines)

    def test_arrival_over_bound_is_never_a_miss(self):
        late = figure("89.99", "100", "arrival_fall/a")
        (passed, failed), lines = self.report_of([late, figure("101", "100", "slew_fall/a")])
        self.assertEqual((passed, failed), (1, 1))
        self.assertIn("FAIL arrival_fall/a 89.990 100.000 -10.01 10%", lines)

    def test_slew_without_value_still_fails(self):
        lost = timed_paths.Figure("slew_rise/b", problem="ngspice: s_stage failed")
        (passed, failed), _ = self.report_of([lost])
        self.assertEqual((passed, failed), (0, 1))

    def test_no_figure_fails(self):
        (passed, failed), lines = self.report_of([])
        self.assertEqual((passed, failed), (0, 1))

    def test_later_clock_in_both_orders(self):
        early = (D("360"), D("20"), D("148.4"))
        late = (D("340"), D("16"), D("148.5"))
        self.assertEqual(timed_paths.later_clock([early, late]), D("148.5"))
        self.assertEqual(timed_paths.later_clock([late, early]), D("148.5"))
        self.assertEqual(timed_paths.later_clock([early, "path_8_fall: failed"]),
                         "path_8_fall: failed")

    def test_failed_runs_fail_their_figures(self):
        sta = timed_paths.parse_sta(recorded(), REPORT_CASES)
        runs = {(index, edge): (D("250"), D("20"), D("190") if index == 3 else None)
                for index in range(4) for edge in timed_paths.EDGES}
        runs[(1, "fall")] = "path_2_fall: measure failed"
        runs[(3, "rise")] = "path_4_rise: measure failed"
        figures = timed_paths.figures_of(REPORT_CASES, sta, None, runs)
        self.assertEqual([item.name for item in figures], [
            "arrival_rise/0.25ns/0fF", "slew_rise/0.25ns/0fF",
            "arrival_fall/0.25ns/0fF", "slew_fall/0.25ns/0fF",
            "arrival_rise/1ns/50fF", "slew_rise/1ns/50fF",
            "arrival_fall/1ns/50fF", "slew_fall/1ns/50fF",
            "arrival_rise/dfrbp_1-buf_1-4xdfrbp_1/0.25ns/10fF",
            "arrival_fall/dfrbp_1-buf_1-4xdfrbp_1/0.25ns/10fF",
            "arrival_rise/clock-buf_1-4xdfrbp_1/CLK/0.5ns/0fF",
            "arrival_rise/clock-buf_1-4xdfrbp_1/Q/0.5ns/0fF",
            "arrival_fall/clock-buf_1-4xdfrbp_1/Q/0.5ns/0fF",
        ])
        failed = [item.name for item in figures if item.problem]
        self.assertEqual(failed, ["arrival_fall/1ns/50fF", "slew_fall/1ns/50fF",
                                  "arrival_rise/clock-buf_1-4xdfrbp_1/CLK/0.5ns/0fF",
                                  "arrival_rise/clock-buf_1-4xdfrbp_1/Q/0.5ns/0fF"])
        clock = figures[10]
        self.assertEqual(clock.sta, D("200.406"))

        figures = timed_paths.figures_of(REPORT_CASES, None, "exit status 1", runs)
        self.assertTrue(all(item.problem for item in figures))


# ----------------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------------
class StaReportTest(unittest.TestCase):
    def parsed(self, text):
        return timed_paths.parse_sta(text, REPORT_CASES)

    def garbled(self, old, new, count=1):
        text = recorded()
        self.assertIn(old, text)
        return text.replace(old, new, count)

    def fails(self, text, pattern=""):
        with self.assertRaisesRegex(timed_paths.GateError, pattern):
            self.parsed(text)

    def test_recorded_report(self):
        found = self.parsed(recorded())
        self.assertEqual(found[(0, "rise")].arrival_ps, D("263.034"))
        self.assertEqual(found[(0, "rise")].slew_ps, D("21.668"))
        self.assertEqual(found[(0, "fall")].arrival_ps, D("241.010"))
        self.assertEqual(found[(1, "rise")].arrival_ps, D("528.960"))
        self.assertEqual(found[(1, "fall")].slew_ps, D("161.427"))
        self.assertEqual(found[(1, "fall")].caps, {"stage": D("0.051721")})
        self.assertIsNone(found[(1, "fall")].clock_ps)

    def test_recorded_fanouts(self):
        found = self.parsed(recorded())
        self.assertEqual(found[(2, "rise")].arrival_ps, D("380.345"))
        self.assertEqual(found[(2, "fall")].arrival_ps, D("348.041"))
        self.assertEqual(found[(2, "rise")].caps, {"stage": D("0.012450"),
                                                  "fanout": D("0.006881")})
        self.assertEqual(found[(3, "rise")].arrival_ps, D("410.123"))
        self.assertEqual(found[(3, "fall")].arrival_ps, D("389.129"))
        self.assertEqual(found[(3, "rise")].clock_ps, D("200.406"))
        self.assertEqual(found[(3, "fall")].caps["tree"], D("0.014993"))

    def test_garbled_number_fails(self):
        self.fails(self.garbled("0.263034 ^ ff2/D", "0.26303x ^ ff2/D"), "unparsed OpenSTA line")

    def test_missing_row_fails(self):
        self.fails(self.garbled("               0.021668    0.000000    0.263034 ^ ff2/D "
                                "(sg13g2_dfrbp_1)\n", ""))

    def test_missing_buffer_row_fails(self):
        self.fails(self.garbled("   0.006881    0.039509    0.084539    0.380345 ^ buf0/X "
                                "(sg13g2_buf_1)\n", ""), "buf0/X")

    def test_missing_clock_tree_row_fails(self):
        self.fails(self.garbled("   0.014993    0.080211    0.200406    0.200406 ^ buf0/X "
                                "(sg13g2_buf_1)\n", ""), "buf0/X")

    def test_wrong_edge_fails(self):
        self.fails(self.garbled("0.263034 ^ ff1/Q", "0.263034 v ff1/Q"))

    def test_wrong_cell_fails(self):
        self.fails(self.garbled("^ ff2/D (sg13g2_dfrbp_1)", "^ ff2/D (sg13g2_dfrbp_2)"),
                   "ff2/D")

    def test_unknown_line_fails(self):
        self.fails(self.garbled("Path Type: max", "Path Type: max\nPath Note: odd"),
                   "unparsed OpenSTA line")

    def test_no_path_fails(self):
        start = recorded().index("Startpoint")
        end = recorded().index("=== path 1 0.25 0 fall")
        self.fails(recorded()[:start] + "No paths found.\n\n" + recorded()[end:])

    def test_text_ahead_of_first_marker_fails(self):
        self.fails("Warning: stray\n" + recorded(), "unparsed OpenSTA line")

    def test_truncated_output_fails(self):
        self.fails(recorded().replace("=== end\n", ""), "ends early")

    def test_missing_net_section_fails(self):
        start = recorded().index("=== net 3 fanout")
        end = recorded().index("=== path 4 0.5 0 rise")
        self.fails(recorded()[:start] + recorded()[end:], "marker")

    def test_missing_clock_fanout_section_fails(self):
        start = recorded().index("=== path 4 0.5 0 fall")
        end = recorded().index("=== net 4 stage")
        self.fails(recorded()[:start] + recorded()[end:], "marker")

    def test_marker_for_other_case_fails(self):
        self.fails(self.garbled("=== path 2 1.0 0.05 rise", "=== path 2 1.0 0.04 rise"),
                   "marker")

    def test_marker_out_of_order_fails(self):
        self.fails(self.garbled("=== path 1 0.25 0 rise", "=== path 1 0.25 0 fall"), "marker")

    def test_net_marker_for_other_net_fails(self):
        self.fails(self.garbled("=== net 3 fanout", "=== net 3 tree"), "marker")

    def test_clock_slew_must_match(self):
        self.fails(self.garbled("               0.250000    0.000000    0.000000 ^ ff1/CLK",
                                "               0.240000    0.000000    0.000000 ^ ff1/CLK"),
                   "clock slew")

    def test_clock_port_slew_must_match(self):
        self.fails(self.garbled("   0.002450    0.500000    0.000000    0.000000 ^ clock (in)",
                                "   0.002450    0.400000    0.000000    0.000000 ^ clock (in)"),
                   "clock slew")

    def test_clock_pin_must_follow_buffer(self):
        self.fails(self.garbled("               0.080211    0.000000    0.200406 ^ ff1/CLK",
                                "               0.080211    0.000000    0.200506 ^ ff1/CLK"),
                   "buffer output")

    def test_clock_arrival_must_agree_between_reports(self):
        text = recorded()
        fall = text.index("=== path 4 0.5 0 fall")
        head, tail = text[:fall], text[fall:]
        for old, new in (("0.200406    0.200406 ^ buf0/X", "0.200416    0.200416 ^ buf0/X"),
                         ("0.000000    0.200406 ^ ff1/CLK", "0.000000    0.200416 ^ ff1/CLK")):
            self.assertIn(old, tail)
            tail = tail.replace(old, new, 1)
        self.fails(head + tail, "differs between its two reports")

    def test_lookup_load_must_match_net(self):
        self.fails(self.garbled("   0.051720    0.215204", "   0.041720    0.215204"),
                   "looked up")

    def test_fanout_lookup_load_must_match_net(self):
        self.fails(self.garbled("   0.006881    0.039509", "   0.005881    0.039509"),
                   "looked up")

    def test_wire_load_must_match(self):
        self.fails(self.garbled(" Wire capacitance: 0.050000001",
                                " Wire capacitance: 0.040000001"), "wire capacitance")

    def test_fanout_load_count_must_match(self):
        self.fails(self.garbled(" ff5/D input (sg13g2_dfrbp_1) 0.001720160-0.001720660\n", ""),
                   "loads")

    def test_clock_tree_load_pins_must_match(self):
        self.fails(self.garbled(" ff4/CLK input", " ff4/D input"), "loads")

    def test_capture_slew_must_match_driver(self):
        self.fails(self.garbled("               0.021668    0.000000    0.263034 ^ ff2/D",
                                "               0.023668    0.000000    0.263034 ^ ff2/D"),
                   "slew at the capture")


class AsyncReportTest(unittest.TestCase):
    def parsed(self, text):
        return timed_paths.parse_sta(text, ASYNC_CASES)

    def garbled(self, old, new):
        text = ASYNC_REPORT.read_text()
        self.assertIn(old, text)
        return text.replace(old, new, 1)

    def fails(self, text, pattern=""):
        with self.assertRaisesRegex(timed_paths.GateError, pattern):
            self.parsed(text)

    def section(self, start, end):
        """The recorded report with the text from one marker to the next
        cut out, and that text."""
        text = ASYNC_REPORT.read_text()
        first, last = text.index(start), text.index(end)
        return text[:first], text[first:last], text[last:]

    def test_recorded_scan_path(self):
        found = self.parsed(ASYNC_REPORT.read_text())
        self.assertEqual(found[(0, "rise")].arrival_ps, D("390.113"))
        self.assertEqual(found[(0, "fall")].arrival_ps, D("334.299"))
        self.assertEqual(found[(0, "fall")].slew_ps, D("20.053"))
        self.assertIsNone(found[(0, "rise")].output_ps)

    def test_recorded_asynchronous_paths(self):
        found = self.parsed(ASYNC_REPORT.read_text())
        self.assertEqual(sorted(found), [(0, "fall"), (0, "rise"), (1, "assert"),
                                         (2, "assert"), (3, "assert")])
        self.assertEqual(found[(1, "assert")].output_ps, D("377.241"))
        self.assertEqual(found[(1, "assert")].arrival_ps, D("407.656"))
        self.assertEqual(found[(1, "assert")].caps, {"stage": D("0.013245"),
                                                    "gated": D("0.001604")})
        self.assertEqual(found[(2, "assert")].output_ps, D("319.810"))
        self.assertEqual(found[(2, "assert")].arrival_ps, D("348.124"))
        self.assertEqual(found[(3, "assert")].output_ps, D("232.869"))
        self.assertEqual(found[(3, "assert")].arrival_ps, D("299.073"))

    def test_no_path_through_q_n_fails(self):
        head, path, tail = self.section("=== path 3 0.25 0 assert", "=== net 3 stage")
        marker = path.splitlines()[0]
        self.fails(head + marker + "\nNo paths found.\n\n" + tail,
                   "found no path for RESET_B-dfrbp_1-Q_N-inv_1-dfrbp_1")

    def test_no_path_on_scan_fails(self):
        head, path, tail = self.section("=== path 1 0.25 0 fall", "=== net 1 stage")
        self.fails(head + path.splitlines()[0] + "\nNo paths found.\n" + tail,
                   "found no path")

    def test_empty_asynchronous_section_fails(self):
        head, path, tail = self.section("=== path 4 0.5 0 assert", "=== net 4 stage")
        self.fails(head + path.splitlines()[0] + "\n" + tail, "Startpoint")

    def test_missing_asynchronous_section_fails(self):
        head, _, tail = self.section("=== path 2 0.25 0.01 assert", "=== net 2 stage")
        self.fails(head + tail, "marker")

    def test_missing_gated_net_fails(self):
        head, _, tail = self.section("=== net 3 gated", "=== path 4 0.5 0 assert")
        self.fails(head + tail, "marker")

    def test_clocked_marker_on_asynchronous_path_fails(self):
        self.fails(self.garbled("=== path 3 0.25 0 assert", "=== path 3 0.25 0 fall"), "marker")

    def test_garbled_number_fails(self):
        self.fails(self.garbled("0.319810 ^ ff1/Q_N", "0.3198l0 ^ ff1/Q_N"),
                   "unparsed OpenSTA line")

    def test_missing_gate_row_fails(self):
        self.fails(self.garbled("   0.002652    0.018230    0.028313    0.348124 v gate0/Y "
                                "(sg13g2_inv_1)\n", ""), "gate0/Y")

    def test_wrong_output_edge_fails(self):
        self.fails(self.garbled("0.319810 ^ ff1/Q_N", "0.319810 v ff1/Q_N"), "ff1/Q_N")

    def test_path_through_other_output_fails(self):
        self.fails(self.garbled("0.319810 ^ ff1/Q_N", "0.319810 ^ ff1/Q "), "ff1/Q_N")

    def test_wrong_startpoint_fails(self):
        self.fails(self.garbled("Startpoint: set_b (input", "Startpoint: reset_b (input"),
                   "Startpoint")

    def test_port_slew_must_match(self):
        self.fails(self.garbled("   0.005527    0.500000    0.000000    0.000000 v set_b (in)",
                                "   0.005527    0.400000    0.000000    0.000000 v set_b (in)"),
                   "SET_B port slew")

    def test_input_delay_must_be_zero(self):
        text = ASYNC_REPORT.read_text()
        old = "                           0.000000    0.000000 v input external delay"
        new = "                           0.100000    0.100000 v input external delay"
        self.assertIn(old, text)
        self.fails(text.replace(old, new), "input delay")

    def test_capture_must_follow_gate(self):
        self.fails(self.garbled("               0.018230    0.000000    0.348124 v ff2/D",
                                "               0.018230    0.000000    0.349124 v ff2/D"),
                   "differs from its driver")

    def test_gate_lookup_load_must_match_net(self):
        self.fails(self.garbled("   0.001604    0.021773", "   0.003604    0.021773"),
                   "looked up")

    def test_gate_load_pin_must_match(self):
        self.fails(self.garbled(" ff2/D input (sg13g2_dfrbp_1) 0.001332910",
                                " ff2/SCD input (sg13g2_dfrbp_1) 0.001332910"), "loads")

    def test_scan_capture_at_d_fails(self):
        self.fails(self.garbled("0.390113 ^ ff2/SCD", "0.390113 ^ ff2/D"), "ff2/SCD")


class LatchReportTest(unittest.TestCase):
    """Reports of LATCH_CASES that the script writes from the kit's cells"""

    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            timed_paths.run_sta("sta", kit_flop_library(folder), LATCH_CASES, Path(folder))
            cls.text = (Path(folder) / "sta.out").read_text()

    def parsed(self, text):
        return timed_paths.parse_sta(text, LATCH_CASES)

    def fails(self, text, pattern=""):
        with self.assertRaisesRegex(timed_paths.GateError, pattern):
            self.parsed(text)

    def section(self, marker):
        """Text ahead of a marker, its section and the text from the next
        marker on"""
        first = self.text.index(marker)
        last = self.text.index("=== ", first + len(marker))
        return self.text[:first], self.text[first:last], self.text[last:]

    def edited(self, marker, edit):
        head, section, tail = self.section(marker)
        changed = edit(section)
        self.assertNotEqual(changed, section)
        return head + changed + tail

    def test_reports_parse(self):
        found = self.parsed(self.text)
        self.assertEqual(sorted(found), [(0, "fall"), (0, "rise"), (1, "fall"), (1, "rise")])
        for key, path in found.items():
            with self.subTest(key=key):
                self.assertGreater(path.arrival_ps, 0)
                self.assertGreater(path.latched_ps, path.arrival_ps)
                self.assertEqual(sorted(path.caps), ["latched", "stage"])
        self.assertGreater(found[(1, "rise")].arrival_ps, found[(0, "rise")].arrival_ps)

    def test_endpoint_other_than_the_latch_fails(self):
        text = self.edited("=== path 1 0.25 0 rise", lambda section: section.replace(
            "positive level-sensitive latch", "negative level-sensitive latch"))
        self.fails(text, "Endpoint")

    def test_missing_borrow_block_fails(self):
        def edit(section):
            return section[:section.index(timed_paths.BORROW_TITLE)]
        self.fails(self.edited("=== path 1 0.25 0 fall", edit), "time borrowing block")

    def test_borrow_other_than_the_arrival_fails(self):
        def edit(section):
            return re.sub(r"(actual time borrow\s+)\S+", r"\g<1>0.100000", section)
        self.fails(self.edited("=== path 2 0.25 0.05 rise", edit), "not the arrival")

    def test_borrow_beyond_its_limit_fails(self):
        def edit(section):
            return re.sub(r"(max time borrow\s+)\S+", r"\g<1>0.010000", section)
        self.fails(self.edited("=== path 1 0.25 0 rise", edit), "at most")

    def test_unknown_borrow_line_fails(self):
        def edit(section):
            return section.replace("library setup time", "clock latency difference  0.0\n"
                                   "library setup time")
        self.fails(self.edited("=== path 1 0.25 0 rise", edit), "borrowing block")

    def test_garbled_borrow_number_fails(self):
        def edit(section):
            return re.sub(r"(actual time borrow\s+)\S+", r"\g<1>0.2x", section)
        self.fails(self.edited("=== path 1 0.25 0 rise", edit), "unparsed OpenSTA line")

    def test_line_after_flop_slack_fails(self):
        def edit(section):
            return section.rstrip() + "\nTime Borrowing Information\n"
        self.fails(self.edited("=== through 1 0.25 0 rise", edit), "unparsed OpenSTA line")

    def test_no_path_into_latch_fails(self):
        head, section, tail = self.section("=== path 1 0.25 0 rise")
        self.fails(head + section.splitlines()[0] + "\nNo paths found.\n\n" + tail,
                   "found no path for dfrbp_1-dlhq_1-dfrbp_1/0.25ns/0fF rise")

    def test_no_path_through_latch_fails(self):
        head, section, tail = self.section("=== through 2 0.25 0.05 fall")
        self.fails(head + section.splitlines()[0] + "\nNo paths found.\n\n" + tail,
                   "found no path through the latch")

    def test_missing_through_section_fails(self):
        head, _, tail = self.section("=== through 1 0.25 0 fall")
        self.fails(head + tail, "marker")

    def test_path_from_gate_opening_fails(self):
        def edit(section):
            return re.sub(r".*time given to startpoint\n",
                          "                                       0.000000 ^ latch0/GATE "
                          "(sg13g2_dlhq_1)\n", section)
        self.fails(self.edited("=== through 1 0.25 0 rise", edit), "time given to startpoint")

    def test_given_time_other_than_the_arrival_fails(self):
        def edit(section):
            return re.sub(r"(\s+)(\d+\.\d+)(\s+)(\d+\.\d+)(   time given)",
                          r"\g<1>0.300000\g<3>0.300000\g<5>", section)
        self.fails(self.edited("=== through 1 0.25 0 rise", edit), "gives")

    def test_missing_latch_output_row_fails(self):
        def edit(section):
            return re.sub(r".*\^ latch0/Q \(sg13g2_dlhq_1\)\n", "", section)
        self.fails(self.edited("=== through 1 0.25 0 rise", edit), "latch0/Q")

    def test_flop_after_latch_off_its_driver_fails(self):
        def edit(section):
            return re.sub(r"(\d+\.\d+)( v ff2/D)", r"0.900000\g<2>", section)
        self.fails(self.edited("=== through 2 0.25 0.05 fall", edit), "differs from the latch")

    def test_latched_net_load_pins_must_match(self):
        def edit(section):
            return section.replace(" ff2/D input", " ff2/CLK input")
        self.fails(self.edited("=== net 1 latched", edit), "loads")

    def test_missing_latched_net_fails(self):
        head, _, tail = self.section("=== net 2 latched")
        self.fails(head + tail, "marker")


# ----------------------------------------------------------------------------
# ngspice measures
# ----------------------------------------------------------------------------
GOOD_MEASURES = """\
  Measurements for Transient Analysis

t_clock             =   5.199000000000e-09
t_stage             =   5.461861175232e-09
t_low               =   5.452284262810e-09
t_high              =   5.471586050340e-09
stage_start         =  6.015406e-08
stage_end           =  1.199999e+00
ff2_start           =  5.430467e-08
ff2_end             =  5.430001e-08
"""

DATA_FANOUT_MEASURES = GOOD_MEASURES.replace("t_low", "t_fanout            =   "
                                             "5.527426855857e-09\nt_low") + """\
fanout_start        =  1.20e-07
fanout_end          =  1.199999e+00
"""

CLOCK_FANOUT_MEASURES = GOOD_MEASURES.replace("t_stage", "t_tree              =   "
                                              "5.347441635552e-09\nt_stage") + """\
tree_start          =  1.32e-07
tree_end            =  1.200000e+00
"""


class MeasureTest(unittest.TestCase):
    def bench(self, edge="rise"):
        bench = timed_paths.Bench(0.25, edge)
        self.assertAlmostEqual(bench.test_edge, 5.199, places=9)
        return bench

    def measures(self, kind, text):
        return timed_paths.parse_measures(text, timed_paths.MEASURES[kind])

    def test_good_measures(self):
        found = timed_paths.parse_measures(GOOD_MEASURES)
        arrival, slew, clock = timed_paths.spice_result(found, self.bench(), "rise")
        self.assertEqual(round(arrival, 6), D("262.861175"))
        self.assertEqual(round(slew, 6), D("19.301788"))
        self.assertIsNone(clock)

    def test_data_fanout_ends_at_fanout(self):
        found = self.measures("data_fanout", DATA_FANOUT_MEASURES)
        arrival, _, clock = timed_paths.spice_result(found, self.bench(), "rise", "data_fanout")
        self.assertEqual(round(arrival, 6), D("328.426856"))
        self.assertIsNone(clock)

    def test_clock_fanout_gives_clock_arrival(self):
        found = self.measures("clock_fanout", CLOCK_FANOUT_MEASURES)
        arrival, _, clock = timed_paths.spice_result(found, self.bench(), "rise",
                                                     "clock_fanout")
        self.assertEqual(round(arrival, 6), D("262.861175"))
        self.assertEqual(round(clock, 6), D("148.441636"))

    def test_clock_fanout_measures_are_required(self):
        with self.assertRaisesRegex(timed_paths.GateError, "t_tree, tree_start, tree_end"):
            self.measures("clock_fanout", GOOD_MEASURES)

    def test_unsettled_clock_tree_fails(self):
        found = self.measures("clock_fanout", CLOCK_FANOUT_MEASURES.replace(
            "tree_end            =  1.200000e+00", "tree_end            =  1.0e+00"))
        with self.assertRaisesRegex(timed_paths.GateError, "tree_end"):
            timed_paths.spice_result(found, self.bench(), "rise", "clock_fanout")

    def test_clock_arrival_after_data_fails(self):
        found = self.measures("clock_fanout", CLOCK_FANOUT_MEASURES.replace(
            "5.347441635552e-09", "5.497441635552e-09"))
        with self.assertRaisesRegex(timed_paths.GateError, "clock arrival"):
            timed_paths.spice_result(found, self.bench(), "rise", "clock_fanout")

    def test_unsettled_fanout_fails(self):
        found = self.measures("data_fanout", DATA_FANOUT_MEASURES.replace(
            "fanout_end          =  1.199999e+00", "fanout_end          =  6.0e-01"))
        with self.assertRaisesRegex(timed_paths.GateError, "fanout_end"):
            timed_paths.spice_result(found, self.bench(), "rise", "data_fanout")

    def test_failed_measure_fails(self):
        text = GOOD_MEASURES.replace(
            "t_stage             =   5.461861175232e-09\n",
            "Error: measure  t_stage  when(WHEN) : out of interval\n"
            " .meas tran t_stage when v(stage)=0.6 rise=1 td=4.990667n failed!\n")
        with self.assertRaisesRegex(timed_paths.GateError, "t_stage"):
            timed_paths.parse_measures(text)

    def test_failure_line_alone_fails(self):
        text = GOOD_MEASURES + " .meas tran t_other when v(x)=1 rise=1 failed!\n"
        with self.assertRaises(timed_paths.GateError):
            timed_paths.parse_measures(text)

    def test_missing_measure_fails(self):
        text = GOOD_MEASURES.replace("t_low               =   5.452284262810e-09\n", "")
        with self.assertRaisesRegex(timed_paths.GateError, "no result for measure t_low"):
            timed_paths.parse_measures(text)

    def test_measure_twice_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "twice"):
            timed_paths.parse_measures(GOOD_MEASURES + "t_low = 5.4e-09\n")

    def test_garbled_measure_fails(self):
        text = GOOD_MEASURES.replace("5.199000000000e-09", "5.1990000O0000e-09")
        with self.assertRaisesRegex(timed_paths.GateError, "not a number"):
            timed_paths.parse_measures(text)

    def test_timestep_too_small_fails(self):
        text = GOOD_MEASURES + ("doAnalyses: TRAN:  Timestep too small; time = 5.71345e-09, "
                                "timestep = 1.25e-22: trouble with node \"stage\"\n")
        with self.assertRaisesRegex(timed_paths.GateError, "Timestep too small"):
            timed_paths.parse_measures(text)

    def test_capture_flop_taking_new_value_fails(self):
        found = timed_paths.parse_measures(GOOD_MEASURES.replace(
            "ff2_end             =  5.430001e-08", "ff2_end             =  1.19e+00"))
        with self.assertRaisesRegex(timed_paths.GateError, "ff2_end"):
            timed_paths.spice_result(found, self.bench(), "rise")

    def test_unsettled_start_fails(self):
        found = timed_paths.parse_measures(GOOD_MEASURES.replace(
            "stage_start         =  6.015406e-08", "stage_start         =  6.1e-02"))
        with self.assertRaisesRegex(timed_paths.GateError, "stage_start"):
            timed_paths.spice_result(found, self.bench(), "rise")

    def test_clock_off_plan_fails(self):
        found = timed_paths.parse_measures(GOOD_MEASURES.replace(
            "5.199000000000e-09", "5.199100000000e-09"))
        with self.assertRaisesRegex(timed_paths.GateError, "planned"):
            timed_paths.spice_result(found, self.bench(), "rise")

    def test_edge_in_wrong_direction_fails(self):
        found = timed_paths.parse_measures(GOOD_MEASURES)
        with self.assertRaises(timed_paths.GateError):
            timed_paths.spice_result(found, self.bench("fall"), "fall")


# RESET_B of sg13g2_dfrbp_1 through Q and the kit inverter, 0.25 ns, no wire
ASYNC_MEASURES = """\
t_source            =   2.470333500000e-09
t_stage             =   2.799443556022e-09
t_gated             =   2.821992278941e-09
stage_start         =  1.200000e+00
stage_end           =  7.233693e-08
gated_start         =  6.467486e-08
gated_end           =  1.200000e+00
"""


# sg13g2_dfrbp_1 into sg13g2_dlhq_1 and a second sg13g2_dfrbp_1, 0.25 ns, no
# wire
LATCH_MEASURES = """\
t_clock             =   5.199000000000e-09
t_stage             =   5.465083175278e-09
t_latched           =   5.635899026218e-09
stage_start         =  6.729772e-08
stage_end           =  1.200000e+00
latched_start       =  6.015408e-08
latched_end         =  1.200000e+00
ff2_start           =  5.430467e-08
ff2_end             =  5.430548e-08
"""


class LatchMeasureTest(unittest.TestCase):
    def result(self, text, edge="rise", slew=0.25):
        found = timed_paths.parse_measures(text, timed_paths.MEASURES["latch"])
        return timed_paths.latch_result(found, timed_paths.Bench(slew, edge), edge)

    def garbled(self, old, new):
        self.assertIn(old, LATCH_MEASURES)
        return LATCH_MEASURES.replace(old, new)

    def test_good_measures(self):
        arrival, latched = self.result(LATCH_MEASURES)
        self.assertEqual(round(arrival, 6), D("266.083175"))
        self.assertEqual(round(latched, 6), D("436.899026"))

    def test_flop_measures_are_not_enough(self):
        with self.assertRaisesRegex(timed_paths.GateError, "t_latched, latched_start"):
            self.result(GOOD_MEASURES)

    def test_missing_latch_measure_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "no result for measure t_latched"):
            self.result(self.garbled("t_latched           =   5.635899026218e-09\n", ""))

    def test_latch_that_did_not_follow_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "latched_end"):
            self.result(self.garbled("latched_end         =  1.200000e+00",
                                     "latched_end         =  6.0e-02"))

    def test_flop_after_latch_taking_new_value_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "ff2_end"):
            self.result(self.garbled("ff2_end             =  5.430548e-08",
                                     "ff2_end             =  1.19e+00"))

    def test_edge_in_wrong_direction_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "stage_start"):
            self.result(LATCH_MEASURES, "fall")

    def test_output_ahead_of_data_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "not after"):
            self.result(self.garbled("5.635899026218e-09", "5.455899026218e-09"))

    def test_data_ahead_of_open_gate_fails(self):
        # GATE reaches VDD at 5.407333 ns
        with self.assertRaisesRegex(timed_paths.GateError, "before GATE reaches VDD"):
            self.result(self.garbled("5.465083175278e-09", "5.407333000000e-09"))
        self.result(self.garbled("5.465083175278e-09", "5.407334000000e-09"))

    def test_slow_gate_still_rising_fails(self):
        # A 1 ns GATE ramp ends 0.833 ns after its 50 % crossing
        text = LATCH_MEASURES.replace("5.199000000000e-09", "5.824000000000e-09") \
            .replace("5.465083175278e-09", "6.094000000000e-09") \
            .replace("5.635899026218e-09", "6.264000000000e-09")
        with self.assertRaisesRegex(timed_paths.GateError, "before GATE reaches VDD"):
            self.result(text, slew=1.0)

    def test_clock_off_plan_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "planned"):
            self.result(self.garbled("5.199000000000e-09", "5.199100000000e-09"))


class AsyncMeasureTest(unittest.TestCase):
    CASE = case("0.25", "0", "reset_q", buffer=INVERTER)

    def result(self, text, test_case=None):
        test_case = test_case or self.CASE
        found = timed_paths.parse_measures(text, timed_paths.MEASURES[test_case.kind])
        bench = timed_paths.bench_of(test_case, "assert")
        return timed_paths.async_result(found, bench, test_case)

    def garbled(self, old, new):
        self.assertIn(old, ASYNC_MEASURES)
        return ASYNC_MEASURES.replace(old, new)

    def test_good_measures(self):
        arrival, output = self.result(ASYNC_MEASURES)
        self.assertEqual(round(arrival, 6), D("351.658779"))
        self.assertEqual(round(output, 6), D("329.110056"))

    def test_clocked_measures_are_not_enough(self):
        with self.assertRaisesRegex(timed_paths.GateError, "t_source, t_gated"):
            self.result(GOOD_MEASURES)

    def test_missing_gate_measure_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "no result for measure t_gated"):
            self.result(self.garbled("t_gated             =   2.821992278941e-09\n", ""))

    def test_failed_measure_fails(self):
        text = self.garbled("t_gated             =   2.821992278941e-09\n",
                            " .meas tran t_gated when v(gated)=0.6 rise=1 td=2.262n failed!\n")
        with self.assertRaisesRegex(timed_paths.GateError, "t_gated"):
            self.result(text)

    def test_source_off_plan_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "RESET_B edge"):
            self.result(self.garbled("2.470333500000e-09", "2.470433500000e-09"))

    def test_output_that_did_not_change_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "stage_end"):
            self.result(self.garbled("stage_end           =  7.233693e-08",
                                     "stage_end           =  1.1e+00"))

    def test_gate_that_did_not_change_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "gated_end"):
            self.result(self.garbled("gated_end           =  1.200000e+00",
                                     "gated_end           =  5.0e-01"))

    def test_other_gate_polarity_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "gated_start"):
            self.result(ASYNC_MEASURES, case("0.25", "0", "reset_q", buffer=BUFFER))

    def test_output_after_gate_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "not between"):
            self.result(self.garbled("2.799443556022e-09", "2.831992278941e-09"))

    def test_timestep_too_small_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "Timestep too small"):
            self.result(ASYNC_MEASURES + "doAnalyses: TRAN:  Timestep too small; "
                                         "time = 2.5e-09\n")


# ----------------------------------------------------------------------------
# Bench and deck
# ----------------------------------------------------------------------------
class BenchTest(unittest.TestCase):
    def test_timeline(self):
        fast = timed_paths.FAST_SLEW_NS / 0.6
        for slew in (0.25, 1.0):
            for edge in timed_paths.EDGES:
                with self.subTest(slew=slew, edge=edge):
                    bench = timed_paths.Bench(slew, edge)
                    for points in (bench.clock, bench.data):
                        times = [time for time, _ in points]
                        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))
                    ramps = [b - a for (a, low), (b, high)
                             in zip(bench.clock, bench.clock[1:]) if high > low]
                    self.assertEqual(len(ramps), timed_paths.PREP_EDGES + 1)
                    self.assertEqual(bench.test_rise, len(ramps))
                    for ramp in ramps[:-1]:
                        self.assertAlmostEqual(ramp, fast, places=9)
                    self.assertAlmostEqual(ramps[-1], slew / 0.6, places=9)
                    self.assertAlmostEqual(bench.test_edge - bench.test_start,
                                           slew / 0.6 / 2, places=9)

                    # Launch data settles 1 ns ahead of the test ramp, after
                    # the last preparatory fall
                    self.assertGreaterEqual(bench.test_start - bench.data[-1][0], 1.0 - 1e-9)
                    self.assertGreater(bench.data[1][0], bench.clock[-3][0])
                    self.assertEqual(bench.data[0][1], timed_paths.old_level(edge))
                    self.assertEqual(bench.data[-1][1], timed_paths.new_level(edge))

    def test_stop_is_off_the_step_grid(self):
        bench = timed_paths.Bench(0.25, "rise")
        steps = bench.stop / timed_paths.STEP_NS
        self.assertGreater(bench.stop, bench.end)
        self.assertAlmostEqual(steps - int(steps), 0.5, places=6)

    def deck_of(self, test_case, edge="rise"):
        template = timed_paths.TEMPLATES[test_case.kind].read_text()
        text, _ = timed_paths.deck(template, "kit", test_case, edge)
        self.assertNotIn("{", text)
        self.assertIn("set num_threads=1", text)
        return text

    def instances(self, text):
        return [line.split() for line in text.splitlines() if line.startswith("x")]

    def test_flop_deck(self):
        text = self.deck_of(case("1.0", "0.05"), "fall")
        self.assertTrue(text.startswith("Timed path bench: sg13g2_dfrbp_1 launching into "
                                        "sg13g2_dfrbp_1\n"))
        self.assertIn("cwire stage 0 50f", text)
        self.assertIn("fall=1 td=", text)
        self.assertEqual(self.instances(text), [
            "xff1 stage ff1_q_n clk data vdd vdd 0 sg13g2_dfrbp_1".split(),
            "xff2 ff2_q ff2_q_n clk stage vdd vdd 0 sg13g2_dfrbp_1".split(),
        ])
        self.assertNotIn("cwire", self.deck_of(case("0.25", "0")))

    def test_q_only_cell_names_no_q_n(self):
        for test_case in (case("0.25", "0", launch=DOUBLE, capture=Q_ONLY),
                          case("0.25", "0", launch=Q_ONLY, capture=DOUBLE),
                          case("0.25", "0", "data_fanout", Q_ONLY, Q_ONLY, BUFFER),
                          case("0.25", "0", "clock_fanout", Q_ONLY, Q_ONLY, BUFFER)):
            with self.subTest(path=test_case.label()):
                text = self.deck_of(test_case)
                for words in self.instances(text):
                    if words[-1] == Q_ONLY:
                        self.assertEqual(len(words), 8)
                        self.assertFalse(any("q_n" in word.lower() for word in words))
                    if words[-1] == DOUBLE:
                        self.assertEqual(len(words), 9)

    def test_data_fanout_deck(self):
        text = self.deck_of(case("0.25", "0.01", "data_fanout", buffer=BUFFER))
        self.assertIn("cwire stage 0 10f", text)
        self.assertEqual(self.instances(text), [
            "xff1 stage ff1_q_n clk data vdd vdd 0 sg13g2_dfrbp_1".split(),
            "xbuf0 fanout stage vdd 0 sg13g2_buf_1".split(),
            "xff2 ff2_q ff2_q_n clk fanout vdd vdd 0 sg13g2_dfrbp_1".split(),
            "xff3 ff3_q ff3_q_n clk fanout vdd vdd 0 sg13g2_dfrbp_1".split(),
            "xff4 ff4_q ff4_q_n clk fanout vdd vdd 0 sg13g2_dfrbp_1".split(),
            "xff5 ff5_q ff5_q_n clk fanout vdd vdd 0 sg13g2_dfrbp_1".split(),
        ])

    def test_clock_fanout_deck(self):
        text = self.deck_of(case("0.25", "0", "clock_fanout", REFERENCE, DOUBLE, BUFFER))
        self.assertIn("v(tree)=0.6 rise=3", text)
        self.assertEqual(self.instances(text), [
            "xbuf0 tree clk vdd 0 sg13g2_buf_1".split(),
            "xff1 stage ff1_q_n tree data vdd vdd 0 sg13g2_dfrbp_1".split(),
            "xff2 ff2_q ff2_q_n tree stage vdd vdd 0 sg13g2_dfrbp_2".split(),
            "xff3 ff3_q ff3_q_n tree data vdd vdd 0 sg13g2_dfrbp_2".split(),
            "xff4 ff4_q ff4_q_n tree data vdd vdd 0 sg13g2_dfrbp_2".split(),
        ])

    def test_latch_deck(self):
        text = self.deck_of(case("0.25", "0.05", "latch", DOUBLE, LATCH), "fall")
        self.assertTrue(text.startswith("Timed path bench: sg13g2_dfrbp_2 launching into "
                                        "sg13g2_dlhq_1 while GATE is high\n"))
        self.assertIn("cwire stage 0 50f", text)
        self.assertIn("v(latched)=0.6 fall=1", text)
        self.assertEqual(self.instances(text), [
            "xff1 stage ff1_q_n clk data vdd vdd 0 sg13g2_dfrbp_2".split(),
            "xlatch0 latched stage clk vdd 0 sg13g2_dlhq_1".split(),
            "xff2 ff2_q ff2_q_n clk latched vdd vdd 0 sg13g2_dfrbp_2".split(),
        ])

    def test_async_timeline(self):
        fast = timed_paths.FAST_SLEW_NS / 0.6
        for slew in (0.25, 1.0):
            for kind in timed_paths.ASYNC:
                with self.subTest(slew=slew, kind=kind):
                    item = case(str(slew), "0", kind, SCAN, REFERENCE, INVERTER)
                    bench = timed_paths.bench_of(item, "assert")
                    for points in (bench.clock, bench.source):
                        times = [time for time, _ in points]
                        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))

                    # One fast clock rise and fall, then idle low at least
                    # 1 ns ahead of the pin's ramp
                    self.assertEqual([value for _, value in bench.clock], [0, 0, 1.2, 1.2, 0])
                    self.assertAlmostEqual(bench.clock[2][0] - bench.clock[1][0], fast,
                                           places=9)
                    self.assertAlmostEqual(bench.clock[4][0] - bench.clock[3][0], fast,
                                           places=9)
                    self.assertGreaterEqual(bench.test_start - bench.clock[-1][0], 1.0 - 1e-9)

                    # The pin falls once with the case's slew
                    self.assertEqual([value for _, value in bench.source], [1.2, 1.2, 0])
                    self.assertEqual(bench.source[1][0], bench.test_start)
                    self.assertAlmostEqual(bench.source[2][0] - bench.source[1][0],
                                           slew / 0.6, places=9)
                    self.assertAlmostEqual(bench.test_edge - bench.test_start,
                                           slew / 0.6 / 2, places=9)
                    self.assertGreater(bench.stop, bench.end)

                    # The clocked level is the one the pin changes
                    stored = 1.2 if kind.startswith("reset") else 0.0
                    self.assertEqual(bench.data, [(0.0, stored)])
                    if item.output == "Q":
                        stored_output = stored
                    else:
                        stored_output = 1.2 - stored
                    self.assertEqual(timed_paths.old_level(item.launch_edge()), stored_output)

    def test_async_deck(self):
        text = self.deck_of(case("0.25", "0.01", "reset_q_n", buffer=INVERTER))
        self.assertTrue(text.startswith("Timed path bench: RESET_B of sg13g2_dfrbp_1 through "
                                        "Q_N and sg13g2_inv_1 into sg13g2_dfrbp_1\n"))
        self.assertIn("cwire stage 0 10f", text)
        self.assertIn("v(stage)=0.6 rise=1 td=2.262000n", text)
        self.assertIn("v(gated)=0.6 fall=1 td=2.262000n", text)
        self.assertIn("vasync async_pin 0 pwl(0.000000n 1.2 2.262000n 1.2 2.678667n 0)", text)
        self.assertEqual(self.instances(text), [
            "xff1 ff1_q stage clk data async_pin vdd 0 sg13g2_dfrbp_1".split(),
            "xgate0 gated stage vdd 0 sg13g2_inv_1".split(),
            "xff2 ff2_q ff2_q_n clk gated vdd vdd 0 sg13g2_dfrbp_1".split(),
        ])

    def test_async_deck_of_scan_flop(self):
        text = self.deck_of(case("0.25", "0", "set_q", SCAN, Q_ONLY, BUFFER))
        self.assertIn("v(stage)=0.6 rise=1", text)
        self.assertIn("v(gated)=0.6 rise=1", text)
        self.assertIn("vd     data      0 pwl(0.000000n 0)", text)
        self.assertEqual(self.instances(text), [
            "xff1 stage ff1_q_n clk data vdd 0 0 async_pin vdd 0 sg13g2_sdfbbp_1".split(),
            "xgate0 gated stage vdd 0 sg13g2_buf_1".split(),
            "xff2 ff2_q clk gated vdd vdd 0 sg13g2_dfrbpq_1".split(),
        ])

    def test_scan_deck(self):
        text = self.deck_of(case("0.25", "0", "scan", SCAN, SCAN), "fall")
        self.assertTrue(text.startswith("Timed path bench: sg13g2_sdfbbp_1 shifting into "
                                        "sg13g2_sdfbbp_1\n"))
        self.assertIn("v(stage)=0.6 fall=1", text)
        self.assertEqual(self.instances(text), [
            "xff1 stage ff1_q_n clk 0 vdd data vdd vdd vdd 0 sg13g2_sdfbbp_1".split(),
            "xff2 ff2_q ff2_q_n clk 0 vdd stage vdd vdd vdd 0 sg13g2_sdfbbp_1".split(),
        ])

    def test_scan_flop_on_plain_path_shifts_nothing(self):
        text = self.deck_of(case("0.25", "0", launch=SCAN, capture=SCAN))
        self.assertEqual(self.instances(text), [
            "xff1 stage ff1_q_n clk data vdd 0 0 vdd vdd 0 sg13g2_sdfbbp_1".split(),
            "xff2 ff2_q ff2_q_n clk stage vdd 0 0 vdd vdd 0 sg13g2_sdfbbp_1".split(),
        ])

    def test_unconnected_input_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "input D"):
            timed_paths.instance_line("ff1", REFERENCE, {"CLK": "clk", "RESET_B": "vdd"})
        with self.assertRaisesRegex(timed_paths.GateError, "no port Q_N"):
            timed_paths.instance_line("ff1", Q_ONLY, {"CLK": "clk", "D": "d", "RESET_B": "vdd",
                                                      "Q_N": "qn"})

    def test_broken_template_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "placeholder"):
            timed_paths.deck("{unknown}", "kit", case("1.0", "0"), "rise")

    def test_port_order_is_checked(self):
        good = (".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n"
                ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n"
                ".subckt sg13g2_sdfbbp_1 Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS\n"
                ".subckt sg13g2_dlhq_1 Q D GATE VDD VSS\n"
                ".subckt sg13g2_buf_1 X A VDD VSS\n"
                ".subckt sg13g2_inv_1 Y A VDD VSS\n")
        for cell in (REFERENCE, Q_ONLY, SCAN, LATCH, BUFFER, INVERTER):
            timed_paths.check_subcircuit(good, cell)
        with self.assertRaisesRegex(timed_paths.GateError, "ports"):
            timed_paths.check_subcircuit(".subckt sg13g2_dlhq_1 Q GATE D VDD VSS\n", LATCH)
        with self.assertRaisesRegex(timed_paths.GateError, "ports"):
            timed_paths.check_subcircuit(
                ".subckt sg13g2_sdfbbp_1 Q Q_N CLK D RESET_B SCE SCD SET_B VDD VSS\n", SCAN)
        with self.assertRaisesRegex(timed_paths.GateError, "ports"):
            timed_paths.check_subcircuit(
                ".subckt sg13g2_dfrbp_1 Q_N Q CLK D RESET_B VDD VSS\n", REFERENCE)
        with self.assertRaisesRegex(timed_paths.GateError, "ports"):
            timed_paths.check_subcircuit(
                ".subckt sg13g2_dfrbpq_1 Q Q_N CLK D RESET_B VDD VSS\n", Q_ONLY)
        with self.assertRaisesRegex(timed_paths.GateError, "no subcircuit"):
            timed_paths.check_subcircuit(good, DOUBLE)

    def test_kit_netlist_ports(self):
        netlist = (kit_root() / timed_paths.NETLIST).read_text()
        for cell in list(timed_paths.FLOPS) + list(timed_paths.LATCHES) + \
                list(timed_paths.GATES):
            timed_paths.check_subcircuit(netlist, cell)


class CaseFileTest(unittest.TestCase):
    def test_good_file(self):
        cases = timed_paths.parse_cases(CASES_TEXT)
        self.assertEqual([(item.kind, item.slew, item.load) for item in cases], [
            ("flop", D("0.25"), D("0")), ("flop", D("1.0"), D("0.05")),
            ("flop", D("0.25"), D("0")), ("data_fanout", D("0.25"), D("0")),
            ("clock_fanout", D("0.25"), D("0")), ("scan", D("0.25"), D("0")),
            ("reset_q_n", D("0.5"), D("0.01")), ("set_q", D("0.25"), D("0"))])
        self.assertEqual([item.label() for item in cases], [
            "0.25ns/0fF", "1ns/50fF", "dfrbp_2-dfrbpq_1/0.25ns/0fF",
            "dfrbp_1-buf_1-4xdfrbp_1/0.25ns/0fF", "clock-buf_1-dfrbpq_1+3xdfrbp_2/0.25ns/0fF",
            "scan-sdfbbp_1-sdfbbp_1/0.25ns/0fF",
            "RESET_B-dfrbp_1-Q_N-inv_1-dfrbp_2/0.5ns/10fF",
            "SET_B-sdfbbp_1-Q-buf_1-dfrbpq_1/0.25ns/0fF"])
        self.assertEqual(cases[4].label("CLK"), "clock-buf_1-dfrbpq_1+3xdfrbp_2/CLK/0.25ns/0fF")
        self.assertEqual(cases[3].sta_path(),
                         "data_fanout,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_buf_1")
        self.assertEqual(cases[5].sta_path(), "scan,sg13g2_sdfbbp_1,sg13g2_sdfbbp_1,none")
        self.assertEqual(cases[6].sta_path(),
                         "async,sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_inv_1,RESET_B,Q_N")
        self.assertEqual([item.edges() for item in cases[4:]],
                         [("rise", "fall"), ("rise", "fall"), ("assert",), ("assert",)])

    def test_asynchronous_edges(self):
        # Output edge by the output's new level, capture edge through the gate
        wanted = {("reset_q", BUFFER): ("fall", "fall"), ("reset_q", INVERTER): ("fall", "rise"),
                  ("reset_q_n", BUFFER): ("rise", "rise"),
                  ("reset_q_n", INVERTER): ("rise", "fall"),
                  ("set_q", BUFFER): ("rise", "rise"), ("set_q", INVERTER): ("rise", "fall"),
                  ("set_q_n", BUFFER): ("fall", "fall"), ("set_q_n", INVERTER): ("fall", "rise")}
        for (kind, gate), edges in wanted.items():
            with self.subTest(kind=kind, gate=gate):
                item = case("0.25", "0", kind, SCAN, REFERENCE, gate)
                self.assertEqual((item.launch_edge(), item.capture_edge("assert")), edges)

    def test_latch_capture_where_gate_is_open(self):
        head = CASES_TEXT.splitlines()[0] + "\n"
        cases = timed_paths.parse_cases(head + "latch,sg13g2_dfrbp_2,sg13g2_dlhq_1,none,0.25,0\n")
        self.assertEqual(len(cases), 1)
        self.assertEqual((cases[0].launch, cases[0].capture), (DOUBLE, LATCH))
        self.assertEqual(cases[0].label("Q"), "dfrbp_2-dlhq_1-dfrbp_2/Q/0.25ns/0fF")
        self.assertEqual(cases[0].sta_path(), "latch,sg13g2_dfrbp_2,sg13g2_dlhq_1,none")
        self.assertEqual(cases[0].edges(), ("rise", "fall"))
        self.assertEqual(cases[0].capture_instance(), "latch0")

    def test_committed_file(self):
        cases = timed_paths.parse_cases(timed_paths.CASES.read_text())
        reference = [(item.slew, item.load) for item in cases if item.path_name() is None]
        self.assertEqual(reference, [(D("0.25"), D("0")), (D("0.25"), D("0.05")),
                                     (D("1.0"), D("0")), (D("1.0"), D("0.05"))])
        flops = {(item.launch, item.capture) for item in cases if item.kind == "flop"}
        self.assertIn((DOUBLE, Q_ONLY), flops)
        self.assertIn((Q_ONLY, DOUBLE), flops)
        kinds = [item.kind for item in cases]
        self.assertEqual(kinds.count("data_fanout"), 1)
        self.assertEqual(kinds.count("clock_fanout"), 1)

        # A clear arc and a preset arc of the reference flop, a set arc of the
        # scan flop, and one scan path
        paths = {(item.kind, item.launch) for item in cases}
        for path in (("reset_q", REFERENCE), ("reset_q_n", REFERENCE), ("scan", SCAN)):
            self.assertIn(path, paths)
        self.assertTrue(any(kind.startswith("set_") and launch == SCAN
                            for kind, launch in paths))
        scan = [item for item in cases if item.kind == "scan"]
        self.assertTrue(all(item.capture == SCAN for item in scan))

        # The latch behind the reference flop, with and without a wire load
        latch = [(item.launch, item.capture, item.load) for item in cases
                 if item.kind == "latch"]
        self.assertEqual(latch, [(REFERENCE, LATCH, D("0")), (REFERENCE, LATCH, D("0.05"))])

    def test_bad_files_fail(self):
        head = CASES_TEXT.splitlines()[0] + "\n"
        for text in ("", "clock_slew_ns,wire_load_pf\n0.25,0\n", head,
                     CASES_TEXT + "flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,0.5\n",
                     CASES_TEXT + "flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,0.5,-0.01\n",
                     CASES_TEXT + "flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,0,0.01\n",
                     CASES_TEXT + "flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,0.25,0\n",
                     CASES_TEXT + "flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,0.5,x\n",
                     head + "chain,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,0.25,0\n",
                     head + "flop,sg13g2_dlhq_1,sg13g2_dfrbp_1,none,0.25,0\n",
                     head + "flop,sg13g2_dfrbp_1,sg13g2_dlhq_1,none,0.25,0\n",
                     head + "latch,sg13g2_dlhq_1,sg13g2_dlhq_1,none,0.25,0\n",
                     head + "latch,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,0.25,0\n",
                     head + "latch,sg13g2_dfrbp_1,nokit_latch,none,0.25,0\n",
                     head + "latch,sg13g2_dfrbp_1,sg13g2_dlhq_1,sg13g2_buf_1,0.25,0\n",
                     head + "latch,sg13g2_dfrbp_1,sg13g2_dlhq_1,none,0.25\n",
                     head + "scan,sg13g2_sdfbbp_1,sg13g2_dlhq_1,none,0.25,0\n",
                     head + "flop,sg13g2_dfrbp_1,nokit_dff,none,0.25,0\n",
                     head + "flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_buf_1,0.25,0\n",
                     head + "data_fanout,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,0.25,0\n",
                     head + "clock_fanout,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_inv_1,0.25,0\n",
                     head + "scan,sg13g2_sdfbbp_1,sg13g2_sdfbbp_1,sg13g2_buf_1,0.25,0\n",
                     head + "scan,sg13g2_dfrbp_1,sg13g2_sdfbbp_1,none,0.25,0\n",
                     head + "scan,sg13g2_sdfbbp_1,sg13g2_dfrbp_1,none,0.25,0\n",
                     head + "reset_q,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none,0.25,0\n",
                     head + "reset_q,sg13g2_dfrbp_1,sg13g2_dfrbp_1,nokit_inv,0.25,0\n",
                     head + "reset_q_n,sg13g2_dfrbpq_1,sg13g2_dfrbp_1,sg13g2_inv_1,0.25,0\n",
                     head + "set_q,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_inv_1,0.25,0\n",
                     head + "reset_qn,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_inv_1,0.25,0\n",
                     head + "reset_q,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_inv_1,0,0\n"):
            with self.subTest(text=text):
                with self.assertRaises(timed_paths.GateError):
                    timed_paths.parse_cases(text)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(timed_paths.GateError, "cannot read"):
                timed_paths.read_text(Path(folder) / "absent.csv", "cases")


# ----------------------------------------------------------------------------
# Kit buffer library
# ----------------------------------------------------------------------------
class CellLibraryTest(unittest.TestCase):
    def test_named_cells_only(self):
        text = timed_paths.cell_library(LIBERTY_TEXT, ["beta"])
        self.assertIn("lu_table_template (delay)", text)
        self.assertIn('cell ("beta")', text)
        self.assertNotIn("alpha", text)
        self.assertTrue(text.rstrip().endswith("}"))
        self.assertEqual(len(timed_paths.top_groups(text)), 2)

    def test_order_follows_request(self):
        text = timed_paths.cell_library(LIBERTY_TEXT, ["beta", "alpha"])
        self.assertLess(text.index("beta"), text.index("alpha"))

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "0 cell groups gamma"):
            timed_paths.cell_library(LIBERTY_TEXT, ["gamma"])

    def test_cell_twice_fails(self):
        text = LIBERTY_TEXT.replace('cell ("beta")', "cell (alpha)")
        with self.assertRaisesRegex(timed_paths.GateError, "2 cell groups alpha"):
            timed_paths.cell_library(text, ["alpha"])

    def test_garbled_text_fails(self):
        for text in (LIBERTY_TEXT.rstrip().removesuffix("}"),
                     LIBERTY_TEXT + "}\n",
                     LIBERTY_TEXT.replace('"{odd}"', '"{odd}'),
                     LIBERTY_TEXT.replace("*/", ""),
                     LIBERTY_TEXT + "cell (late) { }\n",
                     "library (empty) {\n}\n",
                     LIBERTY_TEXT.replace("  cell (alpha) {", "  group (late) { }\n"
                                          "  cell (alpha) {").replace(
                         "  cell (\"beta\")", "  group (later) { }\n  cell (\"beta\")")):
            with self.subTest(text=text[-40:]):
                with self.assertRaises(timed_paths.GateError):
                    timed_paths.cell_library(text, ["alpha"])

    def test_kit_buffer(self):
        text = timed_paths.cell_library(kit_text(), [BUFFER])
        heads = [timed_paths.CELL_HEAD_RE.fullmatch(head)
                 for head, _, _ in timed_paths.top_groups(text)]
        names = [match.group(1) for match in heads if match]
        self.assertEqual(names, [BUFFER])


# ----------------------------------------------------------------------------
# OpenSTA script
# ----------------------------------------------------------------------------
class StaScriptTest(unittest.TestCase):
    def run_script(self, liberty, paths="flop,sg13g2_dfrbp_1,sg13g2_dfrbp_1,none",
                   points="0.25,0", buffers=None, **settings):
        env = {key: value for key, value in os.environ.items() if not key.startswith("STA_")}
        env.update(STA_LIBERTY=str(liberty), STA_CELL=REFERENCE, STA_CLOCK_PIN="CLK",
                   STA_DATA_PIN="D", STA_OUTPUT_PIN="Q", STA_TIE_HIGH="RESET_B",
                   STA_POINTS=points, STA_PATHS=paths)
        if buffers:
            env.update(STA_BUFFER_LIBERTY=str(buffers))
        for name, value in settings.items():
            if value is None:
                env.pop(name, None)
            else:
                env[name] = value
        return subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                               str(timed_paths.SCRIPT)], env=env, capture_output=True,
                              text=True, timeout=timed_paths.STA_TIME_LIMIT,
                              stdin=subprocess.DEVNULL)

    def test_missing_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(Path(folder) / "absent.lib")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot read Liberty file", done.stderr)

    def test_garbled_library_fails(self):
        done = self.run_script(GARBLED)
        self.assertNotEqual(done.returncode, 0)

    def test_kit_library_parses(self):
        done = self.run_script(kit_root() / timed_paths.KIT_LIBERTY)
        self.assertEqual(done.returncode, 0, done.stderr)
        found = timed_paths.parse_sta(done.stdout, [case("0.25", "0")])
        self.assertGreater(found[(0, "rise")].arrival_ps, 0)

    def test_every_kind_parses(self):
        cases = [case("0.25", "0", launch=DOUBLE, capture=Q_ONLY),
                 case("0.25", "0", "data_fanout", Q_ONLY, DOUBLE, BUFFER),
                 case("0.25", "0.01", "clock_fanout", REFERENCE, Q_ONLY, BUFFER)]
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(kit_flop_library(folder),
                                   " ".join(item.sta_path() for item in cases),
                                   " ".join(item.point() for item in cases),
                                   kit_buffer_library(folder))
        self.assertEqual(done.returncode, 0, done.stderr)
        found = timed_paths.parse_sta(done.stdout, cases)
        self.assertGreater(found[(2, "fall")].clock_ps, 0)

    SCAN_SETTINGS = {"STA_TIE_HIGH": "RESET_B SET_B", "STA_TIE_LOW": "SCD SCE",
                     "STA_SCAN_DATA_PIN": "SCD", "STA_SCAN_ENABLE_PIN": "SCE",
                     "STA_GATE_PIN": "GATE"}

    def run_kit(self, cases, edit=None, **settings):
        with tempfile.TemporaryDirectory() as folder:
            return self.run_script(kit_flop_library(folder, edit),
                                   " ".join(item.sta_path() for item in cases),
                                   " ".join(item.point() for item in cases),
                                   kit_buffer_library(folder),
                                   **dict(self.SCAN_SETTINGS, **settings))

    def test_scan_and_asynchronous_paths_parse(self):
        done = self.run_kit(ASYNC_CASES)
        self.assertEqual(done.returncode, 0, done.stderr)
        found = timed_paths.parse_sta(done.stdout, ASYNC_CASES)
        self.assertGreater(found[(0, "rise")].arrival_ps, 0)
        self.assertGreater(found[(3, "assert")].output_ps, 0)

    def test_every_asynchronous_kind_parses(self):
        cases = [case("0.25", "0", kind, SCAN, REFERENCE, INVERTER) for kind in timed_paths.ASYNC]
        done = self.run_kit(cases)
        self.assertEqual(done.returncode, 0, done.stderr)
        found = timed_paths.parse_sta(done.stdout, cases)
        self.assertEqual(len(found), 4)

    def test_q_n_arc_typed_clear_gives_no_path(self):
        # The library still reads, and its Q arc still times
        cases = [case("0.25", "0", "reset_q", buffer=INVERTER),
                 case("0.25", "0", "reset_q_n", buffer=INVERTER)]
        done = self.run_kit(cases, typed_by_pin)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.count(timed_paths.NO_PATHS), 1)
        with self.assertRaisesRegex(timed_paths.GateError,
                                    "found no path for RESET_B-dfrbp_1-Q_N-inv_1-dfrbp_1"):
            timed_paths.parse_sta(done.stdout, cases)
        done = self.run_kit(cases[:1], typed_by_pin)
        self.assertEqual(done.returncode, 0, done.stderr)
        timed_paths.parse_sta(done.stdout, cases[:1])

    def test_scan_without_scan_pins_fails(self):
        done = self.run_kit(ASYNC_CASES[:1], STA_SCAN_DATA_PIN=None)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("STA_SCAN_DATA_PIN", done.stderr)

    def test_scan_flop_without_ties_fails(self):
        done = self.run_kit(ASYNC_CASES[3:], STA_TIE_LOW=None)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("neither clock, data nor tied", done.stderr)

    def test_pin_tied_both_ways_fails(self):
        done = self.run_kit(ASYNC_CASES[:1], STA_TIE_LOW="SCD SCE SET_B")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("tied both high and low", done.stderr)

    def test_asynchronous_path_without_pin_fails(self):
        done = self.run_kit([case("0.25", "0", "reset_q", buffer=INVERTER)],
                            STA_PATHS="async,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_inv_1")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("async,launch,capture,gate,pin,output", done.stderr)

    def test_asynchronous_pin_missing_on_cell_fails(self):
        done = self.run_kit([case("0.25", "0", "reset_q", buffer=INVERTER)],
                            STA_PATHS="async,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_inv_1,SET_B,Q")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("sg13g2_dfrbp_1 has no pin SET_B", done.stderr)

    def test_latch_without_setup_gives_no_path(self):
        done = self.run_kit(LATCH_CASES[:1], latch_without("setup_falling"))
        self.assertEqual(done.returncode, 0, done.stderr)
        with self.assertRaisesRegex(timed_paths.GateError, "found no path for dfrbp_1-dlhq_1"):
            timed_paths.parse_sta(done.stdout, LATCH_CASES[:1])

    def test_latch_without_d_to_q_arc_borrows_nothing(self):
        # OpenSTA then checks D against the closing edge, and Q's path starts
        # at GATE
        done = self.run_kit(LATCH_CASES[:1], latch_without("combinational"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("latch0/GATE", done.stdout)
        with self.assertRaisesRegex(timed_paths.GateError, "no time borrowing block"):
            timed_paths.parse_sta(done.stdout, LATCH_CASES[:1])

    def test_latch_path_without_gate_pin_fails(self):
        done = self.run_kit(LATCH_CASES[:1])
        self.assertEqual(done.returncode, 0, done.stderr)
        done = self.run_kit(LATCH_CASES[:1], STA_GATE_PIN=None)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("STA_GATE_PIN", done.stderr)

    def test_latch_path_with_buffer_fails(self):
        done = self.run_kit(LATCH_CASES[:1],
                            STA_PATHS="latch,sg13g2_dfrbp_1,sg13g2_dlhq_1,sg13g2_buf_1")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("latch path with a buffer", done.stderr)

    def test_latch_missing_from_library_fails(self):
        def edit(text):
            head = re.search(r'cell \("?sg13g2_dlhq_1"?\)', text).start()
            return text[:head] + text[group_end(text, head):]
        done = self.run_kit(LATCH_CASES[:1], edit)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cell sg13g2_dlhq_1 is in no library read", done.stderr)

    def test_fanout_without_buffer_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(kit_flop_library(folder),
                                   "data_fanout,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_buf_1")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("STA_BUFFER_LIBERTY", done.stderr)

    def test_buffer_also_in_library_under_test_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(kit_root() / timed_paths.KIT_LIBERTY,
                                   "data_fanout,sg13g2_dfrbp_1,sg13g2_dfrbp_1,sg13g2_buf_1",
                                   buffers=kit_buffer_library(folder))
        self.assertNotEqual(done.returncode, 0)

    def test_points_and_paths_must_pair(self):
        done = self.run_script(kit_root() / timed_paths.KIT_LIBERTY,
                               points="0.25,0 1.0,0")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("2 points", done.stderr)


# ----------------------------------------------------------------------------
# Whole gate with a stand-in ngspice
# ----------------------------------------------------------------------------
FAKE_NGSPICE = """\
import json
import sys
from pathlib import Path

answer = json.loads((Path(__file__).parent / "answers.json").read_text())[sys.argv[-1]]
sys.stdout.write(answer["stdout"])
sys.exit(answer["status"])
"""


class GateTest(unittest.TestCase):
    """Runs the gate on the kit's flip-flops with ngspice replaced by a
    script that answers OpenSTA's own values divided by a set scale."""

    SCALE = D("1.05")

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.liberty = kit_flop_library(cls.folder.name)
        cls.cases = timed_paths.parse_cases(timed_paths.CASES.read_text())
        work = Path(cls.folder.name)
        cls.sta = timed_paths.run_sta("sta", cls.liberty, cls.cases, work,
                                      kit_buffer_library(work))
        per_case = {"flop": 4, "scan": 4, "latch": 4, "data_fanout": 2, "clock_fanout": 3}
        cls.figures = sum(per_case.get(item.kind, 2) for item in cls.cases)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def answers(self, scale=None):
        scale = scale or {}
        found = {}
        for index, test_case in enumerate(self.cases):
            if test_case.asynchronous():
                found[f"path_{index + 1}_assert.sp"] = self.async_answer(
                    test_case, self.sta[(index, "assert")], scale.get(index, self.SCALE))
                continue
            for edge in timed_paths.EDGES:
                bench = timed_paths.Bench(float(test_case.slew), edge)
                path = self.sta[(index, edge)]
                factor = scale.get(index, self.SCALE)
                if test_case.kind == "latch":
                    found[f"path_{index + 1}_{edge}.sp"] = self.latch_answer(bench, edge, path,
                                                                             factor)
                    continue
                clock = D(f"{bench.test_edge:.9f}") * D("1e-9")
                arrival = path.arrival_ps / factor * D("1e-12")
                slew = path.slew_ps / factor * D("1e-12")
                first, second = ("t_low", "t_high") if edge == "rise" else ("t_high", "t_low")
                old, new = timed_paths.old_level(edge), timed_paths.new_level(edge)
                end = timed_paths.END_MEASURE[test_case.kind]
                values = {
                    "t_clock": clock,
                    "t_stage": clock + arrival,
                    end: clock + arrival,
                    first: clock + arrival - slew / 2,
                    second: clock + arrival + slew / 2,
                    "stage_start": old, "stage_end": new,
                    "fanout_start": old, "fanout_end": new,
                    "ff2_start": old, "ff2_end": old,
                    "tree_start": 0, "tree_end": timed_paths.VDD,
                }
                if test_case.kind == "clock_fanout":
                    values["t_tree"] = clock + path.clock_ps / factor * D("1e-12")
                text = "".join(f"{name} = {values[name]:.6e}\n"
                               for name in timed_paths.MEASURES[test_case.kind])
                found[f"path_{index + 1}_{edge}.sp"] = {"stdout": text, "status": 0}
        return found

    @staticmethod
    def latch_answer(bench, edge, path, factor):
        clock = D(f"{bench.test_edge:.9f}") * D("1e-9")
        old, new = timed_paths.old_level(edge), timed_paths.new_level(edge)
        values = {
            "t_clock": clock,
            "t_stage": clock + path.arrival_ps / factor * D("1e-12"),
            "t_latched": clock + path.latched_ps / factor * D("1e-12"),
            "stage_start": old, "stage_end": new,
            "latched_start": old, "latched_end": new,
            "ff2_start": old, "ff2_end": old,
        }
        text = "".join(f"{name} = {values[name]:.6e}\n"
                       for name in timed_paths.MEASURES["latch"])
        return {"stdout": text, "status": 0}

    @staticmethod
    def async_answer(test_case, path, factor):
        bench = timed_paths.bench_of(test_case, "assert")
        source = D(f"{bench.test_edge:.9f}") * D("1e-9")
        launched = test_case.launch_edge()
        captured = test_case.capture_edge("assert")
        values = {
            "t_source": source,
            "t_stage": source + path.output_ps / factor * D("1e-12"),
            "t_gated": source + path.arrival_ps / factor * D("1e-12"),
            "stage_start": timed_paths.old_level(launched),
            "stage_end": timed_paths.new_level(launched),
            "gated_start": timed_paths.old_level(captured),
            "gated_end": timed_paths.new_level(captured),
        }
        text = "".join(f"{name} = {values[name]:.6e}\n"
                       for name in timed_paths.MEASURES[test_case.kind])
        return {"stdout": text, "status": 0}

    def run_gate(self, answers, liberty=None, ngspice=None, sta="sta"):
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "ngspice"
            fake.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
            fake.chmod(0o755)
            (Path(folder) / "answers.json").write_text(json.dumps(answers))
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                status = timed_paths.main(["--liberty", str(liberty or self.liberty),
                                           "--work", str(Path(folder) / "work"),
                                           "--ngspice", str(ngspice or fake), "--sta", sta,
                                           "--pdk-root", str(kit_root()), "--jobs", "2"])
            return status, out.getvalue().splitlines()

    def index_of(self, kind):
        return next(index for index, item in enumerate(self.cases) if item.kind == kind)

    def test_values_inside_bound_pass(self):
        status, lines = self.run_gate(self.answers())
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], f"{self.figures} passed, 0 failed")
        self.assertTrue(any(line.startswith("worst arrival +5.00 %") for line in lines))
        self.assertTrue(any(line.startswith("PASS arrival_rise/clock-buf_1-4xdfrbp_1/CLK/")
                            for line in lines), lines)

    def test_fanout_arrival_over_bound_fails_gate(self):
        for kind in ("data_fanout", "clock_fanout"):
            with self.subTest(kind=kind):
                index = self.index_of(kind)
                status, lines = self.run_gate(self.answers({index: D("1.12")}))
                self.assertEqual(status, 1)
                failed = [line for line in lines if line.startswith("FAIL ")]
                self.assertEqual(len(failed), 2 if kind == "data_fanout" else 3, lines)
                self.assertTrue(all(self.cases[index].path_name() in line for line in failed))
                self.assertTrue(any(line.startswith("worst arrival +12.00 %")
                                    for line in lines))

    def test_arrival_just_past_bound_fails_gate(self):
        # OpenSTA 10.01 % above ngspice on the scan and asynchronous paths
        indexes = [index for index, item in enumerate(self.cases)
                   if item.kind == "scan" or item.asynchronous()]
        self.assertEqual(len(indexes), 4)
        status, lines = self.run_gate(self.answers({index: D("1.1001") for index in indexes}))
        self.assertEqual(status, 1)
        failed = [line for line in lines if line.startswith("FAIL ")]
        self.assertEqual(len(failed), 8, lines)
        self.assertTrue(all(" +10.01 10%" in line for line in failed), failed)
        for index in indexes:
            name = self.cases[index].path_name()
            self.assertEqual(sum(1 for line in failed if f"/{name}/" in line), 2, name)

    def test_latch_arrival_just_past_bound_fails_gate(self):
        indexes = [index for index, item in enumerate(self.cases) if item.kind == "latch"]
        self.assertEqual(len(indexes), 2)
        for factor, sign in ((D("1.1001"), "+"), (D("0.8999"), "-")):
            with self.subTest(factor=factor):
                status, lines = self.run_gate(self.answers({indexes[1]: factor}))
                self.assertEqual(status, 1)
                failed = [line for line in lines if line.startswith("FAIL ")]
                self.assertEqual(len(failed), 4, lines)
                self.assertTrue(all(f" {sign}1" in line and "/dfrbp_1-dlhq_1-dfrbp_1/" in line
                                    and "/0.25ns/50fF" in line for line in failed), failed)
                self.assertEqual({line.split("/")[2] for line in failed}, {"D", "Q"})

    def test_latch_arrival_just_inside_bound_passes_gate(self):
        index = [index for index, item in enumerate(self.cases) if item.kind == "latch"][0]
        status, lines = self.run_gate(self.answers({index: D("1.0999")}))
        self.assertEqual(status, 0, lines)
        self.assertTrue(any(line.startswith("worst arrival +9.99 %") and "dlhq_1" in line
                            for line in lines), lines)

    def test_arrival_just_inside_bound_passes_gate(self):
        index = self.index_of("reset_q_n")
        status, lines = self.run_gate(self.answers({index: D("1.0999")}))
        self.assertEqual(status, 0, lines)
        self.assertTrue(any(line.startswith("worst arrival +9.99 %") and "Q_N" in line
                            for line in lines), lines)

    def test_untimed_q_n_path_fails_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = kit_flop_library(folder, typed_by_pin)
            status, lines = self.run_gate(self.answers(), liberty=liberty)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], f"0 passed, {self.figures} failed")
        self.assertTrue(any(line.startswith("FAIL arrival_rise/RESET_B-dfrbp_1-Q_N-")
                            and "found no path for RESET_B-dfrbp_1-Q_N-" in line
                            for line in lines), lines)

    def test_failed_asynchronous_run_fails_its_figures(self):
        index = self.index_of("reset_q")
        answers = self.answers()
        answers[f"path_{index + 1}_assert.sp"]["status"] = 1
        status, lines = self.run_gate(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], f"{self.figures - 2} passed, 2 failed")
        failed = [line for line in lines if line.startswith("FAIL ")]
        self.assertTrue(all("RESET_B-dfrbp_1-Q-" in line and "exit status 1" in line
                            for line in failed), failed)

    def test_failed_measure_fails_gate(self):
        answers = self.answers()
        answer = answers["path_3_rise.sp"]
        answer["stdout"] = "\n".join(
            " .meas tran t_stage when v(stage)=0.6 rise=1 td=5.6n failed!"
            if line.startswith("t_stage") else line
            for line in answer["stdout"].splitlines())
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], f"{self.figures - 2} passed, 2 failed")
        self.assertTrue(any(line.startswith("FAIL arrival_rise/1ns/0fF ")
                            and " - - 10% (ngspice: path_3_rise: " in line
                            and line.endswith("failed!)") for line in lines), lines)

    def test_clock_fanout_run_failure_fails_clock_figure(self):
        index = self.index_of("clock_fanout")
        answers = self.answers()
        answers[f"path_{index + 1}_fall.sp"]["status"] = 1
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], f"{self.figures - 2} passed, 2 failed")
        self.assertTrue(any(line.startswith("FAIL arrival_rise/clock-") and "/CLK/" in line
                            for line in lines), lines)

    def test_garbled_library_fails_gate(self):
        status, lines = self.run_gate(self.answers(), liberty=GARBLED)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], f"0 passed, {self.figures} failed")

    def test_missing_library_fails_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(self.answers(), liberty=Path(folder) / "absent.lib")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_missing_ngspice_fails_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(self.answers(), ngspice=Path(folder) / "absent")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_missing_sta_fails_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(self.answers(), sta=str(Path(folder) / "absent"))
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")


def main():
    return run_tests(sys.modules[__name__])


if __name__ == "__main__":
    sys.exit(main())
