#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_second_sim.py -- parsing and comparison tests of the driver
# ----------------------------------------------------------------------------
import contextlib
import io
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import second_sim as ss  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

# Subcircuit lines of the kit netlist, in its port order
NETLIST = """\
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbp_2 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_sdfbbp_1 Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
.ends
"""

# Delay template of the kit's Liberty header
LIBERTY = """\
library (sg13g2_stdcell_typ_1p20V_25C) {
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
}
"""

FLOP   = ss.load_cell(ROOT / "cells" / "sg13g2_dfrbp_1.toml", NETLIST)
DOUBLE = ss.load_cell(ROOT / "cells" / "sg13g2_dfrbp_2.toml", NETLIST)
Q_ONLY = ss.load_cell(ROOT / "cells" / "sg13g2_dfrbpq_1.toml", NETLIST)


def fake_kit(folder, netlist=NETLIST, liberty=LIBERTY):
    """spiceinit, netlist and Liberty header of a stand-in kit"""
    for name, text in ((ss.SPICEINIT, ""), (ss.NETLIST, netlist),
                       ("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/"
                        "sg13g2_stdcell_typ_1p20V_25C.lib", liberty)):
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)

GOOD_VALUES = """\
data_slew_ns        = 0.0186
clock_slew_ns       = 2.5074
edge                = rise
tccq_ps             = 584.1763
boundary_ps         = -40.7078
setup_ps            = -25.8919
setup_at_window_end = 0
tpcq_ps             = 604.2358
hold_ps             = 41.1377
hold_at_window_end  = 1
hold_clock_to_q_ps  = 510.0
cap_D_rise_ff       = 1.72
cap_D_fall_ff       = 1.70
"""

# Figures of the stand-in flip-flop of FakeBenches below
POINT_OUTPUT = """\
data_slew_ns = 0.0186
clock_slew_ns = 2.5074
edge = {edge}
tccq_ps = 584.176
boundary_ps = -45.000
boundary_ok = 1
boundary_at_window_end = 0
boundary_runs = 18
setup_ps = -25.000
setup_ok = 1
setup_at_window_end = 0
setup_runs = 24
tpcq_ps = 584.236
hold_ps = 48.120
hold_ok = 1
hold_at_window_end = 0
hold_runs = 36
hold_clock_to_q_ps = 567.520
pushout_setup_ps = -39.000
pushout_setup_ok = 1
pushout_setup_at_window_end = 0
pushout_setup_runs = 15
pushout_setup_clock_to_q_ps = 640.000
hold_reference_ps = 520.000
pushout_hold_ps = 48.000
pushout_hold_ok = 1
pushout_hold_at_window_end = 0
pushout_hold_runs = 15
pushout_hold_clock_to_q_ps = 568.000
runs = 105
"""

CAP_OUTPUT = """\
cap_CLK_rise_ff = 1.5512
cap_CLK_fall_ff = 1.5390
cap_D_rise_ff = 1.7200
cap_D_fall_ff = 1.7000
cap_RESET_B_rise_ff = 2.0110
cap_RESET_B_fall_ff = 2.0300
"""

GOOD_LOG = """\
No. of Data Rows : 976

  Measurements for Transient Analysis

t_clock             =   3.851500000000e-09
t_data              =   2.820500000000e-09
t_q                 =   4.435676284359e-09

Total analysis time (seconds) = 0.449329
"""

FAILED_LOG = """\
Error: measure  t_q  when(WHEN) : out of interval
 .meas tran t_q when v(q)=0.6 rise=1 td=1.762000n failed!

  Measurements for Transient Analysis

t_clock             =   3.851500000000e-09
t_data              =   2.820500000000e-09
"""


def output_without(name, text=POINT_OUTPUT):
    return "".join(line + "\n" for line in text.splitlines()
                   if not line.startswith(name + " "))


def output_with(name, raw, text=POINT_OUTPUT):
    return "".join((f"{name} = {raw}" if line.startswith(name + " ") else line) + "\n"
                   for line in text.splitlines())


def without(name):
    return "\n".join(line for line in GOOD_VALUES.splitlines()
                     if not line.startswith(name + " ")) + "\n"


def replaced(name, raw):
    lines = []
    for line in GOOD_VALUES.splitlines():
        lines.append(f"{name} = {raw}" if line.startswith(name + " ") else line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------
class ValuesTest(unittest.TestCase):
    def test_complete_file_parses(self):
        values = ss.parse_values(GOOD_VALUES)
        self.assertEqual(values["edge"], "rise")
        self.assertAlmostEqual(values["setup_ps"], -25.8919)
        self.assertEqual(values["hold_at_window_end"], 1.0)

    def test_each_missing_name_fails(self):
        for name in ss.VALUE_NAMES:
            with self.subTest(name=name), self.assertRaises(ss.ValuesError):
                ss.parse_values(without(name))

    def test_line_without_equals_fails(self):
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(GOOD_VALUES + "tccq_ps 584.2\n")

    def test_value_that_is_no_number_fails(self):
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(replaced("tccq_ps", "584.2ps"))

    def test_unknown_edge_fails(self):
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(replaced("edge", "up"))

    def test_flag_other_than_zero_or_one_fails(self):
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(replaced("setup_at_window_end", "2"))

    def test_non_finite_value_fails(self):
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(replaced("hold_ps", "nan"))

    def test_name_given_twice_fails(self):
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(GOOD_VALUES + "tccq_ps = 584.2\n")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ss.ValuesError):
                ss.read_values(Path(folder) / "absent.txt")

    def test_empty_file_fails(self):
        with self.assertRaises(ss.ValuesError):
            ss.parse_values("")

    def test_missing_hold_clock_to_q_flag_replaces_the_value(self):
        text = without("hold_clock_to_q_ps") + "hold_clock_to_q_missing = 1\n"
        self.assertEqual(ss.parse_values(text)["hold_clock_to_q_missing"], 1.0)

    def test_hold_clock_to_q_value_and_missing_flag_together_fail(self):
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(GOOD_VALUES + "hold_clock_to_q_missing = 1\n")

    def test_neither_hold_clock_to_q_nor_missing_flag_fails(self):
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(without("hold_clock_to_q_ps"))
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(without("hold_clock_to_q_ps") + "hold_clock_to_q_missing = 0\n")

    def test_missing_flag_other_than_zero_or_one_fails(self):
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(without("hold_clock_to_q_ps") + "hold_clock_to_q_missing = 2\n")

    def test_slipcq_point_output_parses(self):
        values = ss.parse_values(POINT_OUTPUT.format(edge="fall"), required=ss.POINT_NAMES)
        self.assertEqual(values["edge"], "fall")
        self.assertEqual(values["hold_ok"], 1.0)

    def test_slipcq_point_output_with_missing_name_fails(self):
        for name in ss.POINT_NAMES:
            text = "".join(line + "\n" for line in POINT_OUTPUT.format(edge="rise").splitlines()
                           if not line.startswith(name + " "))
            with self.subTest(name=name), self.assertRaises(ss.ValuesError):
                ss.parse_values(text, required=ss.POINT_NAMES)

    def test_capacitance_output_parses_and_needs_every_name(self):
        values = ss.parse_values(CAP_OUTPUT, required=ss.CAP_NAMES, point=False)
        self.assertAlmostEqual(values["cap_D_rise_ff"], 1.72)
        text = CAP_OUTPUT.replace("cap_D_fall_ff = 1.7000\n", "")
        with self.assertRaises(ss.ValuesError):
            ss.parse_values(text, required=ss.CAP_NAMES, point=False)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
class MeasureTest(unittest.TestCase):
    NAMES = ("t_clock", "t_data", "t_q")

    def test_results_parse(self):
        found = ss.parse_measures(GOOD_LOG, self.NAMES)
        self.assertAlmostEqual(found["t_q"], 4.435676284359e-09, delta=1e-21)

    def test_failed_measure_line_fails(self):
        with self.assertRaises(ss.SimError):
            ss.parse_measures(FAILED_LOG, self.NAMES)

    def test_failed_as_value_fails(self):
        log = GOOD_LOG.replace("4.435676284359e-09", "failed")
        with self.assertRaises(ss.SimError):
            ss.parse_measures(log, self.NAMES)

    def test_missing_measure_fails(self):
        log = "\n".join(line for line in GOOD_LOG.splitlines() if not line.startswith("t_q"))
        with self.assertRaises(ss.SimError):
            ss.parse_measures(log, self.NAMES)

    def test_garbled_measure_value_fails(self):
        log = GOOD_LOG.replace("4.435676284359e-09", "4.43x-09")
        with self.assertRaises(ss.SimError):
            ss.parse_measures(log, self.NAMES)

    def test_optional_measure_that_failed_is_none(self):
        found = ss.parse_measures(FAILED_LOG, self.NAMES, optional=("t_q",))
        self.assertIsNone(found["t_q"])

    def test_other_measure_failed_still_fails_when_one_is_optional(self):
        log = FAILED_LOG.replace("t_q", "t_data", 2)
        with self.assertRaises(ss.SimError):
            ss.parse_measures(log, self.NAMES, optional=("t_q",))

    def test_measure_error_in_log_fails(self):
        with self.assertRaises(ss.SimError):
            ss.check_log(FAILED_LOG)

    def test_measure_error_of_optional_measure_passes_log_check(self):
        ss.check_log(FAILED_LOG, optional=("t_q",))

    def test_timestep_too_small_fails(self):
        with self.assertRaises(ss.SimError):
            ss.check_log(GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 5e-09\n")

    def test_clean_log_passes(self):
        ss.check_log(GOOD_LOG)


class WaveTest(unittest.TestCase):
    # Rising job: Q starts at 1.2 V and must settle within 60 mV of 0 V
    FALLING_Q = [(0.0, 1.2), (1.0, 1.2), (2.0, 0.6), (3.0, 0.03), (4.0, 0.01), (6.0, 0.0)]

    def test_wave_parses(self):
        samples = ss.parse_wave(" 0.00000000e+00  1.2e+00 \n 1.0e-13  1.19e+00 \n")
        self.assertEqual(samples, [(0.0, 1.2), (1e-13, 1.19)])

    def test_garbled_sample_fails(self):
        with self.assertRaises(ss.SimError):
            ss.parse_wave("0.0 1.2\n1.0e-13 1.1x\n")
        with self.assertRaises(ss.SimError):
            ss.parse_wave("0.0 1.2\n1.0e-13 1.1 0.2\n")

    def test_time_running_backwards_fails(self):
        with self.assertRaises(ss.SimError):
            ss.parse_wave("0.0 1.2\n2.0e-13 1.1\n1.0e-13 1.0\n")

    def test_empty_wave_fails(self):
        with self.assertRaises(ss.SimError):
            ss.parse_wave("")

    def test_settled_q_is_undisturbed(self):
        settled = ss.settle(self.FALLING_Q, 0.0, 0.5, 5.0, 1.0)
        self.assertAlmostEqual(settled.entry_ps, 2000.0)
        self.assertAlmostEqual(settled.peak_v, 0.03)
        self.assertFalse(settled.disturbed(0.06))

    def test_q_that_never_enters_the_band_is_disturbed(self):
        held_high = [(0.0, 1.2), (6.0, 1.2)]
        settled = ss.settle(held_high, 0.0, 0.5, 5.0, 1.0)
        self.assertIsNone(settled.entry_ps)
        self.assertTrue(settled.disturbed(0.06))

    def test_first_sample_just_inside_the_band_counts(self):
        just_inside = [(0.0, 1.2), (2.0, 0.0599), (6.0, 0.0599)]
        self.assertFalse(ss.settle(just_inside, 0.0, 0.5, 5.0, 1.0).disturbed(0.06))
        at_limit = [(0.0, 1.2), (2.0, 0.06), (6.0, 0.06)]
        self.assertTrue(ss.settle(at_limit, 0.0, 0.5, 5.0, 1.0).disturbed(0.06))

    def test_q_leaving_the_band_again_is_disturbed(self):
        bounce = [(0.0, 1.2), (2.0, 0.01), (3.0, 0.061), (4.0, 0.0), (6.0, 0.0)]
        self.assertTrue(ss.settle(bounce, 0.0, 0.5, 5.0, 1.0).disturbed(0.06))
        below = [(0.0, 1.2), (2.0, 0.01), (3.0, -0.061), (4.0, 0.0), (6.0, 0.0)]
        self.assertTrue(ss.settle(below, 0.0, 0.5, 5.0, 1.0).disturbed(0.06))

    def test_leaving_the_band_at_the_window_end_counts(self):
        late_rise = [(0.0, 1.2), (2.0, 0.0), (4.0, 0.0), (6.0, 0.2)]
        self.assertTrue(ss.settle(late_rise, 0.0, 0.5, 5.0, 1.0).disturbed(0.06))
        self.assertFalse(ss.settle(late_rise, 0.0, 0.5, 4.1, 1.0).disturbed(0.06))

    def test_entry_after_the_window_end_is_disturbed(self):
        late = [(0.0, 1.2), (5.5, 1.2), (5.6, 0.0), (6.0, 0.0)]
        self.assertTrue(ss.settle(late, 0.0, 0.5, 5.0, 1.0).disturbed(0.06))

    def test_entry_after_the_entry_limit_is_disturbed(self):
        falls_at_3 = [(0.0, 1.2), (2.9, 1.2), (3.0, 0.0), (6.0, 0.0)]
        self.assertTrue(ss.settle(falls_at_3, 0.0, 0.5, 5.0, 1.0, enter_by=2.99).disturbed(0.06))
        self.assertFalse(ss.settle(falls_at_3, 0.0, 0.5, 5.0, 1.0, enter_by=3.0).disturbed(0.06))

    def test_band_before_the_window_start_is_ignored(self):
        early_dip = [(0.0, 0.0), (0.4, 0.0), (0.6, 1.2), (6.0, 1.2)]
        self.assertTrue(ss.settle(early_dip, 0.0, 0.5, 5.0, 1.0).disturbed(0.06))

    def test_falling_job_settles_at_the_high_rail(self):
        rising_q = [(t, 1.2 - v) for t, v in self.FALLING_Q]
        self.assertFalse(ss.settle(rising_q, 1.2, 0.5, 5.0, 1.0).disturbed(0.06))
        self.assertTrue(ss.settle(rising_q, 0.0, 0.5, 5.0, 1.0).disturbed(0.06))

    def test_window_outside_the_wave_fails(self):
        with self.assertRaises(ss.SimError):
            ss.settle(self.FALLING_Q, 0.0, 0.5, 7.0, 1.0)
        with self.assertRaises(ss.SimError):
            ss.settle(self.FALLING_Q, 0.0, -0.5, 5.0, 1.0)


class CapPointsTest(unittest.TestCase):
    BIASES = [0.0, 0.6, 1.2]

    def log(self, imags=(7.5e-8, 3.9e-7, 7.9e-8)):
        return "".join(f"cap_point {bias:g} 1.0E-12 {imag:.5E}\n"
                       for bias, imag in zip(self.BIASES, imags))

    def test_points_parse(self):
        points = ss.parse_cap_points(self.log(), self.BIASES)
        self.assertEqual(len(points), 3)

    def test_missing_point_fails(self):
        text = "".join(self.log().splitlines(True)[:2])
        with self.assertRaises(ss.SimError):
            ss.parse_cap_points(text, self.BIASES)

    def test_garbled_point_fails(self):
        with self.assertRaises(ss.SimError):
            ss.parse_cap_points(self.log().replace("7.50000E-08", "7.5E-08x"), self.BIASES)

    def test_inductive_point_fails(self):
        with self.assertRaises(ss.SimError):
            ss.parse_cap_points(self.log(imags=(7.5e-8, -3.9e-7, 7.9e-8)), self.BIASES)

    def test_trapezoid_average(self):
        average = ss.trapezoid_average([(0.0, 1.0), (0.6, 3.0), (1.2, 1.0)])
        self.assertAlmostEqual(average, 2.0)


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------
class CompareTest(unittest.TestCase):
    def test_time_just_inside_limit_passes(self):
        self.assertTrue(ss.compare_time("t", 584.999, 584.0).passed)
        self.assertTrue(ss.compare_time("t", 583.001, 584.0).passed)

    def test_time_just_past_limit_fails(self):
        self.assertFalse(ss.compare_time("t", 585.001, 584.0).passed)
        self.assertFalse(ss.compare_time("t", 582.999, 584.0).passed)

    def test_flagged_value_is_compared(self):
        result = ss.compare_time("t", 590.0, 584.0, flagged=True)
        self.assertFalse(result.passed)
        self.assertIn("window end", result.line())

    def test_min_dq_least_at_centre_passes(self):
        self.assertTrue(ss.compare_min_dq("m", 592.0, 578.3, 580.9, -25.9).passed)

    def test_min_dq_smaller_below_fails(self):
        self.assertFalse(ss.compare_min_dq("m", 578.0, 578.31, 580.9, -25.9).passed)

    def test_min_dq_smaller_above_fails(self):
        self.assertFalse(ss.compare_min_dq("m", 580.9, 578.31, 578.0, -25.9).passed)

    def test_min_dq_neighbour_inside_noise_passes(self):
        self.assertTrue(ss.compare_min_dq("m", 578.02, 578.31, 578.02, -25.9).passed)

    def test_min_dq_below_without_capture_counts_as_unbounded(self):
        self.assertTrue(ss.compare_min_dq("m", None, 578.3, 580.9, -25.9).passed)
        self.assertFalse(ss.compare_min_dq("m", None, 578.3, 570.0, -25.9).passed)

    def test_hold_undisturbed_at_hold_and_disturbed_earlier_passes(self):
        settled, never = ss.Settled(512.0, 0.0599), ss.Settled(None, None)
        self.assertTrue(ss.compare_hold("h", 0.0599, settled, 0.06, settled, 48.1).passed)
        self.assertTrue(ss.compare_hold("h", 0.0599, settled, 0.0599, never, 48.1).passed)
        self.assertTrue(ss.compare_hold("h", 0.0599, settled, 0.0599,
                                        ss.Settled(512.0, 0.06), 48.1).passed)

    def test_hold_with_only_q_held_tested_fails(self):
        self.assertFalse(ss.compare_hold("h", 0.001, None, 1.2, None, 48.1).passed)
        self.assertFalse(ss.compare_hold("h", 0.001, ss.Settled(512.0, 0.001), 1.2, None,
                                         48.1).passed)
        self.assertFalse(ss.compare_hold("h", None, ss.Settled(512.0, 0.001), None,
                                         ss.Settled(None, None), 48.1).passed)

    def test_hold_with_q_held_disturbed_at_hold_fails(self):
        settled = ss.Settled(512.0, 0.001)
        self.assertFalse(ss.compare_hold("h", 0.06, settled, 1.2, settled, 48.1).passed)

    def test_hold_with_other_level_disturbed_at_hold_fails(self):
        never = ss.Settled(None, None)
        self.assertFalse(ss.compare_hold("h", 0.001, ss.Settled(512.0, 0.06), 1.2, never,
                                         48.1).passed)
        self.assertFalse(ss.compare_hold("h", 0.001, never, 1.2, never, 48.1).passed)

    def test_hold_with_neither_disturbed_earlier_fails(self):
        settled = ss.Settled(512.0, 0.0599)
        result = ss.compare_hold("h", 0.001, settled, 0.0599, settled, 48.1)
        self.assertFalse(result.passed)
        self.assertIn("45.100 ps", result.line())

    def test_hold_clock_to_q_inside_limit_passes(self):
        values = ss.parse_values(GOOD_VALUES)
        self.assertTrue(ss.compare_hold_clock_to_q("c", 510.999, values).passed)
        self.assertFalse(ss.compare_hold_clock_to_q("c", 511.001, values).passed)
        self.assertFalse(ss.compare_hold_clock_to_q("c", 508.999, values).passed)

    def test_hold_clock_to_q_given_but_pulse_misses_fails(self):
        values = ss.parse_values(GOOD_VALUES)
        result = ss.compare_hold_clock_to_q("c", None, values)
        self.assertFalse(result.passed)
        self.assertIn("no capture", result.line())

    def test_hold_clock_to_q_missing_but_pulse_captures_fails(self):
        values = ss.parse_values(without("hold_clock_to_q_ps") + "hold_clock_to_q_missing = 1\n")
        self.assertFalse(ss.compare_hold_clock_to_q("c", 510.0, values).passed)

    def test_hold_clock_to_q_missing_and_pulse_misses_passes(self):
        values = ss.parse_values(without("hold_clock_to_q_ps") + "hold_clock_to_q_missing = 1\n")
        self.assertTrue(ss.compare_hold_clock_to_q("c", None, values).passed)

    def test_search_slipcq_reports_failed_fails_the_check(self):
        values = ss.parse_values(GOOD_VALUES + "hold_ok = 0\n")
        result = ss.search_failed(ss.Result("h", True, "fine"), values, "hold")
        self.assertFalse(result.passed)
        self.assertIn("hold_ok = 0", result.line())
        kept = ss.search_failed(ss.Result("s", True, "fine"), values, "setup")
        self.assertTrue(kept.passed)

    def test_excursion_takes_the_larger_side_in_both_orders(self):
        self.assertAlmostEqual(ss.excursion(0.05, -0.07, 0.0), 0.07)
        self.assertAlmostEqual(ss.excursion(0.07, -0.05, 0.0), 0.07)
        self.assertAlmostEqual(ss.excursion(1.2, 1.13, 1.2), 0.07)
        self.assertAlmostEqual(ss.excursion(1.27, 1.15, 1.2), 0.07)

    def test_boundary_needs_capture_inside_and_none_outside(self):
        inside = {"clock_to_q_ps": 845.0, "d_to_q_ps": 804.0}
        self.assertTrue(ss.compare_boundary("b", inside, None, -40.7).passed)
        self.assertFalse(ss.compare_boundary("b", None, None, -40.7).passed)
        self.assertFalse(ss.compare_boundary("b", inside, inside, -40.7).passed)

    def test_cap_limits(self):
        self.assertTrue(ss.compare_cap("c", 1.24, 1.0, 1.0).passed)
        self.assertFalse(ss.compare_cap("c", 1.26, 1.0, 1.0).passed)
        self.assertTrue(ss.compare_cap("c", 0.76, 1.0, 1.0).passed)
        self.assertFalse(ss.compare_cap("c", 0.74, 1.0, 1.0).passed)

    def test_cap_factor_of_two_fails(self):
        self.assertFalse(ss.compare_cap("c", 1.72, 0.86, 0.86).passed)
        self.assertFalse(ss.compare_cap("c", 1.72, 3.44, 3.44).passed)

    def test_cap_compares_with_mean_of_rise_and_fall(self):
        self.assertTrue(ss.compare_cap("c", 1.5, 1.0, 2.0).passed)
        self.assertFalse(ss.compare_cap("c", 1.5, 2.0, 4.0).passed)


class PushoutCompareTest(unittest.TestCase):
    # 1.10 x 580 ps is 638 ps, and 639.1 ps with the slack
    REFERENCE = 580.0

    def pushout(self, at, back, implied=638.5, **options):
        return ss.compare_pushout("p", -36.8, at, back, implied, self.REFERENCE, "Tccq",
                                  **options)

    def test_slack_is_stated_from_the_time_limit(self):
        self.assertAlmostEqual(ss.PUSHOUT_SLACK_PS, 1.1)

    def test_clock_to_q_just_inside_limit_passes(self):
        self.assertTrue(self.pushout(639.09, 638.01).passed)
        self.assertTrue(self.pushout(638.5, 650.0, implied=639.09).passed)

    def test_clock_to_q_just_past_limit_fails_in_both_orders(self):
        self.assertFalse(self.pushout(639.11, 650.0, implied=638.5).passed)
        self.assertFalse(self.pushout(638.5, 650.0, implied=639.11).passed)

    def test_no_capture_at_the_pushout_fails(self):
        result = self.pushout(None, None)
        self.assertFalse(result.passed)
        self.assertIn("no capture at -36.800 ps", result.line())

    def test_earlier_run_must_miss_or_pass_the_limit(self):
        self.assertTrue(self.pushout(638.5, None).passed)
        self.assertTrue(self.pushout(638.5, 638.01).passed)
        self.assertFalse(self.pushout(638.5, 637.99).passed)
        self.assertFalse(self.pushout(638.5, 584.0).passed)

    def test_missing_slipcq_clock_to_q_fails_and_shows_the_runs(self):
        result = ss.compare_pushout("p", -36.8, 638.5, None, None, self.REFERENCE, "Tccq",
                                    implied_missing="x not printed")
        self.assertFalse(result.passed)
        self.assertIn("clock-to-Q 638.500 ps at -36.800 ps, slipcq clock-to-Q x not printed",
                      result.line())

    def test_earlier_run_is_back_ps_before(self):
        self.assertIn("at -39.800 ps", self.pushout(638.5, None).line())

    def test_flagged_pushout_is_compared(self):
        result = self.pushout(638.5, 584.0, flagged=True)
        self.assertFalse(result.passed)
        self.assertIn("window end", result.line())

    def test_search_slipcq_reports_failed_fails_the_pushout(self):
        values = ss.parse_values(GOOD_VALUES + "pushout_hold_ok = 0\n")
        self.assertFalse(ss.search_failed(self.pushout(638.5, None), values,
                                          "pushout_hold").passed)
        self.assertTrue(ss.search_failed(self.pushout(638.5, None), values,
                                         "pushout_setup").passed)

    def test_garbled_search_flag_fails_the_pushout(self):
        figures, _ = ss.parse_output("pushout_setup_ok = yes\n", "point.txt")
        result = ss.search_failed(self.pushout(638.5, None), figures, "pushout_setup")
        self.assertFalse(result.passed)
        self.assertIn("pushout_setup_ok", result.line())

    def test_clock_to_q_within_one_ps(self):
        self.assertTrue(ss.compare_clock_to_q("c", 640.999, 640.0, "setup -36.8 ps").passed)
        self.assertTrue(ss.compare_clock_to_q("c", 639.001, 640.0, "setup -36.8 ps").passed)
        self.assertFalse(ss.compare_clock_to_q("c", 641.001, 640.0, "setup -36.8 ps").passed)
        self.assertFalse(ss.compare_clock_to_q("c", 638.999, 640.0, "setup -36.8 ps").passed)

    def test_clock_to_q_without_capture_fails(self):
        result = ss.compare_clock_to_q("c", None, 640.0, "hold 64.6 ps")
        self.assertFalse(result.passed)
        self.assertIn("no capture at hold 64.6 ps", result.line())

    def test_hold_clock_to_q_value_and_none_together_fail(self):
        values = {"hold_ps": 48.1, "hold_clock_to_q_ps": 510.0, "hold_clock_to_q_missing": 1.0}
        self.assertFalse(ss.compare_hold_clock_to_q("c", None, values).passed)


class CapturedTest(unittest.TestCase):
    """Q that crosses 50 % must end within 5 % of VDD of the captured rail."""
    SIX, FOUR = 0.06 * 1.2, 0.04 * 1.2

    def test_rule_in_both_directions_of_both_rails(self):
        for rail in (0.0, 1.2):
            for sign in (1, -1):
                with self.subTest(rail=rail, sign=sign):
                    self.assertFalse(ss.stays_captured(rail + sign * self.SIX, rail))
                    self.assertTrue(ss.stays_captured(rail + sign * self.FOUR, rail))

    def capture(self, edge, q_end, may_miss=True):
        _, bench = ss.capture_deck("pdk", FLOP, edge, 0.0186, 2.5074, 0.05, 3.0)
        found = {"t_clock": bench.test_edge * 1e-9, "t_data": bench.data_edges[0] * 1e-9,
                 "t_q": (bench.test_edge + 0.584) * 1e-9, "q_end": q_end}
        return ss.capture_outcome("c", edge, bench, found, may_miss)

    def test_capture_that_falls_back_is_no_capture(self):
        self.assertIsNone(self.capture("rise", 1.2 - self.SIX))
        self.assertIsNone(self.capture("fall", self.SIX))
        with self.assertRaises(ss.SimError):
            self.capture("rise", 1.2 - self.SIX, may_miss=False)

    def test_capture_that_stays_counts(self):
        self.assertAlmostEqual(self.capture("rise", 1.2 - self.FOUR)["clock_to_q_ps"], 584.0,
                               places=6)
        self.assertAlmostEqual(self.capture("fall", self.FOUR, may_miss=False)["clock_to_q_ps"],
                               584.0, places=6)

    def test_capture_deck_measures_q_at_the_window_end(self):
        deck, bench = ss.capture_deck("pdk", FLOP, "rise", 0.0186, 2.5074, 0.05, 3.0)
        self.assertIn(f"find v(q) at={bench.end:.6f}n", deck)

    def pulse(self, edge, end_v):
        _, bench = ss.pulse_deck("pdk", FLOP, edge, 0.0186, 2.5074, 0.048, 0.584, "p.wave")
        start, captured = (1.2, 0.0) if edge == "rise" else (0.0, 1.2)
        samples = [(0.0, start), (bench.test_edge + 0.5, start), (bench.test_edge + 0.6, captured),
                   (bench.end - 0.7, captured), (bench.end, end_v), (bench.stop, end_v)]
        found = {"t_clock": bench.test_edge * 1e-9, "t_late": bench.data_edges[1] * 1e-9,
                 "t_q": (bench.test_edge + 0.55) * 1e-9}
        return ss.pulse_outcome("p", edge, bench, found, samples, 0.584)

    def test_pulse_that_falls_back_is_no_capture(self):
        self.assertIsNone(self.pulse("rise", self.SIX)["clock_to_q_ps"])
        self.assertIsNone(self.pulse("fall", 1.2 - self.SIX)["clock_to_q_ps"])

    def test_pulse_that_stays_counts(self):
        self.assertAlmostEqual(self.pulse("rise", self.FOUR)["clock_to_q_ps"], 550.0, places=6)
        self.assertAlmostEqual(self.pulse("fall", 1.2 - self.FOUR)["clock_to_q_ps"], 550.0,
                               places=6)


class OutputTest(unittest.TestCase):
    RISE = POINT_OUTPUT.format(edge="rise")

    def test_garbled_figure_is_held_back_with_its_reason(self):
        text = output_with("pushout_setup_ps", "-39.0x0", self.RISE)
        figures, problems = ss.parse_output(text, "p.txt")
        self.assertNotIn("pushout_setup_ps", figures)
        self.assertEqual(len(problems), 1)
        with self.assertRaisesRegex(ss.FigureError, "has no number"):
            ss.figure(figures, "pushout_setup_ps")
        self.assertAlmostEqual(ss.figure(figures, "pushout_hold_ps"), 48.0)

    def test_missing_figure_is_not_printed(self):
        figures, problems = ss.parse_output(output_without("hold_reference_ps", self.RISE), "p.txt")
        self.assertEqual(problems, [])
        with self.assertRaisesRegex(ss.FigureError, "hold_reference_ps not printed"):
            ss.figure(figures, "hold_reference_ps")

    def test_figure_given_twice_is_held_back(self):
        text = self.RISE + "pushout_hold_ps = 50.000\n"
        figures, problems = ss.parse_output(text, "p.txt")
        self.assertEqual(len(problems), 1)
        with self.assertRaisesRegex(ss.FigureError, "given twice"):
            ss.figure(figures, "pushout_hold_ps")

    def test_unparsed_line_is_a_problem(self):
        _, problems = ss.parse_output(self.RISE + "pushout hold 50\n", "p.txt")
        self.assertEqual(len(problems), 1)


# ----------------------------------------------------------------------------
# Bench timeline
# ----------------------------------------------------------------------------
class BenchTest(unittest.TestCase):
    def test_stop_is_never_a_whole_step_multiple(self):
        self.assertAlmostEqual(ss.stop_time(5.0, 0.01), 5.005)
        self.assertAlmostEqual(ss.stop_time(5.003, 0.01), 5.015)
        self.assertAlmostEqual(ss.stop_time(5.01, 0.01), 5.015)
        self.assertAlmostEqual(ss.stop_time(5.0, 0.005), 5.0025)

    def test_step_comes_from_the_corner(self):
        self.assertAlmostEqual(ss.STEP_NS, ss.corner_step_ns())
        with self.assertRaises(SystemExit):
            ss.corner_step_ns(Path(__file__).parent / "no_such_corner.toml")

    def test_capture_timeline(self):
        ramp = 0.0186 / 0.6
        clock_ramp = 2.5074 / 0.6
        bench = ss.Bench(2.5074, 0.0, [(-1.031, ramp, 1.2)], 3.0)
        times = [t for t, _ in bench.clock]
        self.assertAlmostEqual(times[1], 0.2)
        self.assertAlmostEqual(times[2] - times[1], ramp)
        self.assertAlmostEqual(times[-1] - times[-2], clock_ramp)
        self.assertAlmostEqual(times[-2] - times[4], 1.0)
        self.assertAlmostEqual(bench.test_edge, times[-2] + clock_ramp / 2)
        self.assertAlmostEqual(bench.data_edges[0], bench.test_edge - 1.031)
        self.assertGreaterEqual(bench.data[1][0] - times[2], 1.0 - 1e-9)

    def test_early_data_moves_the_preparatory_pulse(self):
        ramp = 0.0186 / 0.6
        bench = ss.Bench(0.0186, 0.0, [(-2.5, ramp, 1.2)], 3.0)
        self.assertAlmostEqual(bench.data[1][0] - bench.clock[2][0], 1.0)
        self.assertAlmostEqual(bench.clock[1][0], 0.2)

    def test_pulse_before_a_negative_hold(self):
        ramp = 0.0186 / 0.6
        late = ss.pulse_deck("pdk", FLOP, "rise", 0.0186, 2.5074, 0.048, 0.584, "p.wave")[1]
        early = ss.pulse_deck("pdk", FLOP, "rise", 0.0186, 2.5074, -0.2, 0.584, "p.wave")[1]
        self.assertAlmostEqual(late.data_edges[0], late.test_edge - 1.0 - ramp)
        self.assertAlmostEqual(early.data_edges[0], early.test_edge - 0.2 - 1.0 - ramp)
        self.assertAlmostEqual(early.data_edges[1], early.test_edge - 0.2)
        self.assertEqual([v for _, v in early.data], [1.2, 1.2, 0.0, 0.0, 1.2])

    def test_capture_window_counts_from_a_late_data_edge(self):
        early = ss.capture_deck("pdk", FLOP, "rise", 0.0186, 2.5074, 0.05, 2.25)[1]
        late = ss.capture_deck("pdk", FLOP, "rise", 0.0186, 2.5074, -4.678, 2.25)[1]
        self.assertAlmostEqual(early.end - early.test_edge, 2.25)
        self.assertAlmostEqual(late.end - late.data_edges[0], 2.25)

    def test_overlapping_data_ramps_fail(self):
        with self.assertRaises(ss.BenchError):
            ss.Bench(2.5074, 1.2, [(-0.01, 0.031, 0.0), (0.0, 0.031, 1.2)], 3.0)

    def test_data_ramp_past_window_fails(self):
        with self.assertRaises(ss.BenchError):
            ss.Bench(2.5074, 0.0, [(3.0, 0.031, 1.2)], 2.0)

    def test_template_with_unknown_placeholder_fails(self):
        with self.assertRaises(ss.BenchError):
            ss.fill("title\nv1 a 0 {absent}\n.end\n", {})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
class RunnerTest(unittest.TestCase):
    def test_run_folder_spiceinit_asks_for_one_thread(self):
        with tempfile.TemporaryDirectory() as folder:
            fake_kit(folder)
            (Path(folder) / ss.SPICEINIT).write_text("osdi 'psp103.osdi'")
            runner = ss.Runner(Path(folder) / "run", folder, sys.executable, FLOP)
            runner.prepare()
            lines = (Path(folder) / "run" / ".spiceinit").read_text().splitlines()
            self.assertEqual(lines, ["osdi 'psp103.osdi'", "set num_threads=1"])

    def test_missing_kit_spiceinit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runner = ss.Runner(Path(folder) / "run", folder, sys.executable, FLOP)
            with self.assertRaisesRegex(ss.SimError, "kit spiceinit not found"):
                runner.prepare()


class MainTest(unittest.TestCase):
    def run_main(self, values_text, extra=()):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            if values_text is not None:
                path = Path(folder) / "values.txt"
                path.write_text(values_text)
                paths = ["--values", str(path)]
            else:
                paths = ["--values", str(Path(folder) / "absent.txt")]
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                status = ss.main(["--work", str(Path(folder) / "run"), *paths, *extra])
            return status, out.getvalue()

    def test_missing_values_file_exits_non_zero(self):
        status, out = self.run_main(None, ["--ngspice", "no-such-ngspice"])
        self.assertNotEqual(status, 0)
        self.assertRegex(out.splitlines()[-1], r"^0 passed, [1-9]\d* failed$")

    def test_missing_name_exits_non_zero(self):
        status, out = self.run_main(without("hold_ps"), ["--ngspice", "no-such-ngspice"])
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL values", out)

    def test_edge_given_twice_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.txt"
            path.write_text(GOOD_VALUES)
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                status = ss.main(["--work", str(Path(folder) / "run"), "--values", str(path),
                                  "--values", str(path), "--ngspice", "no-such-ngspice"])
            self.assertNotEqual(status, 0)
            self.assertIn("FAIL values error: rise edge given twice", out.getvalue())

    def test_missing_ngspice_exits_non_zero(self):
        status, out = self.run_main(GOOD_VALUES, ["--ngspice", "no-such-ngspice"])
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL setup", out)


def fake_slipcq(folder, point=POINT_OUTPUT, cap=CAP_OUTPUT, status=0, edge=None,
                case_point=None, delay=None):
    """A point run with --cell prints case_point, one without it point."""
    script = Path(folder) / "fake_slipcq"
    script.write_text(
        f"#!{sys.executable}\n"
        "import sys\n"
        f"point, cap, status, edge = {point!r}, {cap!r}, {status!r}, {edge!r}\n"
        f"case_point, delay = {case_point!r}, {delay!r}\n"
        "args = sys.argv[1:]\n"
        "if args[0] == 'point':\n"
        "    text = case_point if '--cell' in args else point\n"
        "    print(text.format(edge=edge or args[args.index('--edge') + 1]), end='')\n"
        "elif args[0] == 'delay':\n"
        "    print(delay, end='')\n"
        "else:\n"
        "    print(cap, end='')\n"
        "if status:\n"
        "    print('error: hold: no bracket', file=sys.stderr)\n"
        "sys.exit(status)\n")
    script.chmod(0o755)
    return str(script)


class SlipcqTest(unittest.TestCase):
    """A stand-in binary prints fixed outputs, and ngspice is absent, so only
    the Slipcq runs and the values files are checked."""

    def fake(self, folder, **options):
        return fake_slipcq(folder, **options)

    def run_main(self, folder, binary, extra=("--point", "0.0186,2.5074")):
        out = io.StringIO()
        arguments = ["--work", str(Path(folder) / "run"), "--slipcq", binary,
                     "--pdk-root", folder, "--ngspice", "no-such-ngspice", *extra]
        with contextlib.redirect_stdout(out):
            status = ss.main(arguments)
        return status, out.getvalue()

    def test_good_runs_write_values_files(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out = self.run_main(folder, self.fake(folder))
            self.assertIn("PASS slipcq.point.rise", out)
            self.assertIn("PASS slipcq.point.fall", out)
            self.assertIn("PASS slipcq.capacitance", out)
            values = ss.read_values(Path(folder) / "run" / "values_fall.txt")
            self.assertEqual(values["edge"], "fall")
            self.assertAlmostEqual(values["cap_D_fall_ff"], 1.70)
            self.assertNotEqual(status, 0)
            self.assertIn("FAIL setup", out)

    def test_one_edge_runs_only_that_point(self):
        with tempfile.TemporaryDirectory() as folder:
            _, out = self.run_main(folder, self.fake(folder),
                                   ["--point", "0.0186,2.5074", "--edges", "fall"])
            self.assertIn("PASS slipcq.point.fall", out)
            self.assertNotIn("slipcq.point.rise", out)

    def test_non_zero_exit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out = self.run_main(folder, self.fake(folder, status=1))
            self.assertNotEqual(status, 0)
            self.assertIn("FAIL slipcq.point.rise error: slipcq_point_rise: exit status 1", out)
            self.assertIn("no bracket", out)
            self.assertIn("FAIL slipcq.capacitance", out)

    def test_missing_point_name_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            point = POINT_OUTPUT.replace("hold_runs = 36\n", "")
            status, out = self.run_main(folder, self.fake(folder, point=point))
            self.assertNotEqual(status, 0)
            self.assertIn("FAIL slipcq.point.rise", out)
            self.assertIn("hold_runs", out)

    def test_missing_capacitance_name_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            cap = CAP_OUTPUT.replace("cap_D_rise_ff = 1.7200\n", "")
            status, out = self.run_main(folder, self.fake(folder, cap=cap))
            self.assertNotEqual(status, 0)
            self.assertIn("FAIL slipcq.capacitance error: slipcq_capacitance.txt: missing "
                          "cap_D_rise_ff", out)

    def test_garbled_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            point = POINT_OUTPUT.replace("tpcq_ps = 584.236", "tpcq_ps = 584.2.36")
            status, out = self.run_main(folder, self.fake(folder, point=point))
            self.assertNotEqual(status, 0)
            self.assertIn("FAIL slipcq.point.rise", out)

    def test_point_for_another_edge_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out = self.run_main(folder, self.fake(folder, edge="rise"))
            self.assertNotEqual(status, 0)
            self.assertIn("PASS slipcq.point.rise", out)
            self.assertIn("FAIL slipcq.point.fall error: edge differ", out)

    def test_point_for_another_slew_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out = self.run_main(folder, self.fake(folder),
                                        ["--point", "0.0186,1.263"])
            self.assertNotEqual(status, 0)
            self.assertIn("clock_slew_ns differ", out)

    def test_absent_binary_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out = self.run_main(folder, str(Path(folder) / "absent"))
            self.assertNotEqual(status, 0)
            self.assertIn("FAIL slipcq.point.rise error: slipcq_point_rise: slipcq did not start",
                          out)

    def test_bad_arguments_fail(self):
        cases = (
            [],
            ["--point", "0.0186"],
            ["--point", "0.0186,fast"],
            ["--point", "0.0186,-1"],
            ["--point", "0.0186,2.5074", "--edges", "rise,up"],
            ["--point", "0.0186,2.5074", "--edges", "rise,rise"],
            ["--point", "0.0186,2.5074", "--values", "values.txt"],
        )
        for extra in cases:
            with self.subTest(extra=extra), tempfile.TemporaryDirectory() as folder:
                status, out = self.run_main(folder, self.fake(folder), extra)
                self.assertNotEqual(status, 0)
                self.assertIn("FAIL arguments", out)
                self.assertNotIn("slipcq.point", out)
                self.assertRegex(out.splitlines()[-1], r"^0 passed, [1-9]\d* failed$")

    def test_neither_values_nor_slipcq_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                status = ss.main(["--work", str(Path(folder) / "run"), "--pdk-root", folder])
            self.assertNotEqual(status, 0)
            self.assertIn("FAIL arguments", out.getvalue())


class FakeBenches:
    """Stand-in flip-flop in place of the ngspice decks, times in ps. The
    capture bench captures from a setup of -45 with clock-to-Q 584 plus 4
    per ps of setup below -25. The pulse bench captures from a hold of 40
    with clock-to-Q 520 plus 4 per ps of hold below 60, and Q held is
    disturbed below a hold of 47."""

    def capture(self, runner, tag, edge, data_slew, clock_slew, setup_ns, end_ns,
                may_miss=False):
        setup = setup_ns * 1e3
        if setup < -45.0 - 1e-6:
            if may_miss:
                return None
            raise ss.SimError(f"{tag}: no capture")
        clock_to_q = 584.0 + 4 * max(0.0, -25.0 - setup)
        return {"clock_to_q_ps": clock_to_q, "d_to_q_ps": clock_to_q + setup}

    def tccq(self, runner, tag, edge, data_slew, clock_slew):
        return 584.0

    def glitch(self, runner, tag, edge, data_slew, clock_slew, hold_ns, tccq_ns):
        return 0.001 if hold_ns * 1e3 >= 47.0 else 1.2

    def pulse(self, runner, tag, edge, data_slew, clock_slew, hold_ns, tccq_ns):
        hold = hold_ns * 1e3
        if hold < 40.0:
            return {"clock_to_q_ps": None, "settled": ss.Settled(None, None)}
        clock_to_q = 520.0 + 4 * max(0.0, 60.0 - hold)
        return {"clock_to_q_ps": clock_to_q, "settled": ss.Settled(clock_to_q, 0.001)}

    def cap(self, runner, tag="cap_D"):
        return [(0.0, 1.70), (1.2, 1.72)], 1.71


# Slipcq's output with a bisection that keeps the wrong half: both pushout
# searches end at the late end of their windows and the min_dq sweep fails
WRONG_HALF = POINT_OUTPUT
for name, raw in (("setup_ok", "0"), ("pushout_setup_ps", "1031.000"),
                  ("pushout_setup_at_window_end", "1"), ("pushout_setup_clock_to_q_ps", "584.000"),
                  ("pushout_hold_ps", "1031.000"), ("pushout_hold_at_window_end", "1"),
                  ("pushout_hold_clock_to_q_ps", "520.000")):
    WRONG_HALF = output_with(name, raw, WRONG_HALF)
WRONG_HALF = output_without("tpcq_ps", WRONG_HALF)


class FakeBenchTest(unittest.TestCase):
    """Stand-in Slipcq and stand-in decks, so every check runs without
    ngspice."""

    def run_main(self, point=POINT_OUTPUT, status=0, edges="rise,fall"):
        benches = FakeBenches()
        with tempfile.TemporaryDirectory() as folder, contextlib.ExitStack() as stack:
            fake_kit(folder)
            for name, fake in (("capture_run", benches.capture), ("tccq_run", benches.tccq),
                               ("glitch_run", benches.glitch), ("pulse_run", benches.pulse),
                               ("cap_run", benches.cap)):
                stack.enter_context(mock.patch.object(ss, name, fake))
            out = io.StringIO()
            arguments = ["--work", str(Path(folder) / "run"),
                         "--slipcq", fake_slipcq(folder, point=point, status=status),
                         "--point", "0.0186,2.5074", "--edges", edges, "--pdk-root", folder,
                         "--ngspice", sys.executable, "--jobs", "2"]
            with contextlib.redirect_stdout(out):
                status = ss.main(arguments)
            return status, out.getvalue()

    def line(self, out, name):
        lines = [line for line in out.splitlines() if line.split()[1:2] == [name]]
        self.assertEqual(len(lines), 1, f"{name} in {out}")
        return lines[0]

    def test_consistent_point_passes_every_check(self):
        status, out = self.run_main()
        self.assertEqual(status, 0, out)
        for edge in ("rise", "fall"):
            for name in ss.CHECK_NAMES + ("tccq", "cap_D"):
                self.assertTrue(self.line(out, f"{name}.{edge}").startswith("PASS"))
        self.assertRegex(out.splitlines()[-1], r"^\d+ passed, 0 failed$")

    def test_non_zero_exit_still_checks_what_was_printed(self):
        status, out = self.run_main(WRONG_HALF, status=1, edges="rise")
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL slipcq.point.rise error: slipcq_point_rise: exit status 1", out)
        self.assertIn("FAIL tpcq.rise error: tpcq_ps not printed", out)
        self.assertIn("slipcq reports setup_ok = 0", self.line(out, "min_dq.rise"))

        # The wrong pushouts fail on their values, not on an error
        setup = self.line(out, "pushout_setup.rise")
        self.assertTrue(setup.startswith("FAIL pushout_setup.rise clock-to-Q 584.000 ps"), setup)
        self.assertIn("(at window end)", setup)
        hold = self.line(out, "pushout_hold.rise")
        self.assertTrue(hold.startswith("FAIL pushout_hold.rise clock-to-Q 520.000 ps"), hold)
        for name in ("hold", "hold_reference", "pushout_setup_clock_to_q",
                     "pushout_hold_clock_to_q"):
            self.assertTrue(self.line(out, f"{name}.rise").startswith("PASS"))

    def test_missing_pushout_line_fails_its_checks(self):
        status, out = self.run_main(output_without("pushout_hold_clock_to_q_ps"), edges="rise")
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL slipcq.point.rise error: slipcq_point_rise.txt: missing "
                      "pushout_hold_clock_to_q_ps", out)
        self.assertIn("FAIL pushout_hold_clock_to_q.rise error: pushout_hold_clock_to_q_ps "
                      "not printed", out)
        self.assertIn("slipcq clock-to-Q pushout_hold_clock_to_q_ps not printed",
                      self.line(out, "pushout_hold.rise"))
        self.assertTrue(self.line(out, "pushout_hold.rise").startswith("FAIL"))
        self.assertTrue(self.line(out, "pushout_setup.rise").startswith("PASS"))

    def test_non_zero_exit_with_searches_at_the_early_end(self):
        # The other way a wrong half ends: every search at the early end of its
        # window, where no run captures, so Slipcq has no pushout clock-to-Q
        point = WRONG_HALF
        for name, raw in (("pushout_setup_ps", "-4678.303"), ("pushout_hold_ps", "-4709.299")):
            point = output_with(name, raw, point)
        for name in ("pushout_setup_clock_to_q_ps", "pushout_hold_clock_to_q_ps"):
            point = output_without(name, point)
        status, out = self.run_main(point, status=1, edges="rise")
        self.assertNotEqual(status, 0)
        self.assertTrue(self.line(out, "pushout_setup.rise").startswith(
            "FAIL pushout_setup.rise no capture at -4678.303 ps"))
        self.assertTrue(self.line(out, "pushout_hold.rise").startswith(
            "FAIL pushout_hold.rise no capture at -4709.299 ps"))
        self.assertIn("FAIL pushout_setup_clock_to_q.rise error: pushout_setup_clock_to_q_ps "
                      "not printed", out)

    def test_missing_hold_reference_fails_only_its_check(self):
        status, out = self.run_main(output_without("hold_reference_ps"), edges="rise")
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL hold_reference.rise error: hold_reference_ps not printed", out)
        self.assertTrue(self.line(out, "pushout_hold.rise").startswith("PASS"))

    def test_garbled_pushout_value_fails_its_checks(self):
        status, out = self.run_main(output_with("pushout_setup_ps", "-39.0x0"), edges="rise")
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL slipcq.point.rise error: slipcq_point_rise.txt:", out)
        for name in ("pushout_setup", "pushout_setup_clock_to_q"):
            self.assertIn(f"FAIL {name}.rise error: 'pushout_setup_ps' has no number", out)
        self.assertTrue(self.line(out, "pushout_hold.rise").startswith("PASS"))

    def test_pushout_past_the_limit_fails(self):
        # Slipcq's own clock-to-Q at the pushout setup above 1.10 x 584 + 1.1 ps
        point = output_with("pushout_setup_clock_to_q_ps", "643.600")
        _, out = self.run_main(point, edges="rise")
        self.assertTrue(self.line(out, "pushout_setup.rise").startswith("FAIL"))
        self.assertTrue(self.line(out, "pushout_setup_clock_to_q.rise").startswith("FAIL"))

    def test_pushout_hold_one_step_late_fails(self):
        # At 51 ps the hold 3 ps earlier still captures within 1.10 x 520 ps
        point = output_with("pushout_hold_clock_to_q_ps", "556.000",
                            output_with("pushout_hold_ps", "51.000"))
        _, out = self.run_main(point, edges="rise")
        self.assertTrue(self.line(out, "pushout_hold.rise").startswith("FAIL"))
        self.assertTrue(self.line(out, "pushout_hold_clock_to_q.rise").startswith("PASS"))


# ----------------------------------------------------------------------------
# Cells in the decks
# ----------------------------------------------------------------------------
class CellTest(unittest.TestCase):
    def test_instance_follows_the_subcircuit_port_order(self):
        self.assertEqual(FLOP.dut(), "xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1")
        self.assertEqual(Q_ONLY.dut(), "xdut q clk d reset_b vdd vss sg13g2_dfrbpq_1")
        self.assertEqual(FLOP.side_sources(), "vreset_b reset_b 0 1.2")

    def test_q_only_decks_name_no_q_n(self):
        decks = [
            ss.capture_deck("pdk", Q_ONLY, "fall", 0.0186, 1.263, -0.079, 2.0)[0],
            ss.glitch_deck("pdk", Q_ONLY, "fall", 0.0186, 1.263, 0.127, 0.415)[0],
            ss.pulse_deck("pdk", Q_ONLY, "fall", 0.0186, 1.263, 0.127, 0.415, "p.wave")[0],
            ss.cap_deck("pdk", Q_ONLY),
            ss.delay_deck("pdk", Q_ONLY, "Q", "rise", 0.3294, 0.108, 0.108)[0],
        ]
        for deck in decks:
            self.assertIn("sg13g2_dfrbpq_1", deck)
            self.assertNotIn("q_n", deck.lower())
            self.assertNotIn("qn", deck.lower())
        self.assertIn("cq_n q_n 0 23.4f", ss.capture_deck("pdk", FLOP, "rise", 0.0186, 1.263,
                                                           0.05, 2.0)[0])

    def test_delay_deck_loads_each_output(self):
        deck = ss.delay_deck("pdk", DOUBLE, "Q", "fall", 0.3294, 0.216, 0.001)[0]
        self.assertIn("cq q 0 216f", deck)
        self.assertIn("cq_n q_n 0 1f", deck)
        unloaded = ss.delay_deck("pdk", DOUBLE, "Q", "fall", 0.3294, 0.216, 0.0)[0]
        self.assertNotIn("cq_n", unloaded)
        self.assertIn("v(q)=0.96 fall=1", deck)
        self.assertIn("v(q)=0.24 fall=1", deck)
        self.assertIn("v(d)=0.6 fall=1", deck)

    def test_inverted_output_takes_the_other_data_edge(self):
        deck = ss.delay_deck("pdk", DOUBLE, "Q_N", "rise", 0.3294, 0.216, 0.216)[0]
        self.assertIn("v(d)=0.6 fall=1", deck)
        self.assertIn("v(q_n)=0.6 rise=1", deck)
        with self.assertRaises(ss.BenchError):
            ss.delay_deck("pdk", Q_ONLY, "Q_N", "rise", 0.3294, 0.216, 0.216)

    def test_delay_bench_holds_the_capture_while_the_loads_settle(self):
        _, light = ss.delay_deck("pdk", DOUBLE, "Q", "rise", 0.3294, 0.001, 0.0)
        _, heavy = ss.delay_deck("pdk", DOUBLE, "Q", "rise", 0.3294, 0.216, 0.0)
        high = lambda bench: bench.clock[3][0] - bench.clock[2][0]
        self.assertGreaterEqual(high(light), 0.5 + 0.012)
        self.assertAlmostEqual(high(heavy), 0.5 + 2.592)
        self.assertAlmostEqual(heavy.end - heavy.test_edge, 0.5 + 0.3294 / 1.2 + 1.0 + 2.592)
        self.assertAlmostEqual(heavy.data_edges[0], heavy.test_edge - 1.0 - 0.0186 / 0.6)

    def test_delay_step_follows_the_load(self):
        self.assertAlmostEqual(ss.delay_step_ns(0.001), 0.0005)
        self.assertAlmostEqual(ss.delay_step_ns(0.0234), 0.00234)
        self.assertAlmostEqual(ss.delay_step_ns(0.216), ss.STEP_NS)

    def test_other_loads(self):
        self.assertEqual(ss.other_loads(DOUBLE, 0.216, 0.001), (0.216, 0.001, 0.0))
        self.assertEqual(ss.other_loads(Q_ONLY, 0.108, 0.001), (0.108,))

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(ss.BenchError):
            ss.load_cell(ROOT / "cells" / "sg13g2_dfrbp_2.toml",
                         NETLIST.replace("sg13g2_dfrbp_2 ", "sg13g2_dfrbp_4 "))

    def test_subcircuit_given_twice_fails(self):
        with self.assertRaises(ss.BenchError):
            ss.load_cell(ROOT / "cells" / "sg13g2_dfrbp_1.toml", NETLIST + NETLIST)

    def test_port_without_pin_fails(self):
        netlist = NETLIST.replace("sg13g2_dfrbpq_1 Q CLK", "sg13g2_dfrbpq_1 Q Q_N CLK")
        with self.assertRaises(ss.BenchError):
            ss.load_cell(ROOT / "cells" / "sg13g2_dfrbpq_1.toml", netlist)

    def test_pin_without_port_fails(self):
        netlist = NETLIST.replace("sg13g2_dfrbp_1 Q Q_N CLK", "sg13g2_dfrbp_1 Q CLK")
        with self.assertRaises(ss.BenchError):
            ss.load_cell(ROOT / "cells" / "sg13g2_dfrbp_1.toml", netlist)

    def test_input_without_side_level_fails(self):
        text = (ROOT / "cells" / "sg13g2_dfrbp_1.toml").read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.toml"
            path.write_text(text.replace("RESET_B = 1\n", ""))
            with self.assertRaises(ss.BenchError):
                ss.load_cell(path, NETLIST)

    def test_garbled_cell_description_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.toml"
            path.write_text('name = "sg13g2_dfrbp_1\n')
            with self.assertRaises(ss.BenchError):
                ss.load_cell(path, NETLIST)
            with self.assertRaises(ss.BenchError):
                ss.load_cell(Path(folder) / "absent.toml", NETLIST)

    def test_least_load_from_the_kit_header(self):
        with tempfile.TemporaryDirectory() as folder:
            fake_kit(folder)
            self.assertAlmostEqual(ss.least_load_pf(folder), 0.001)
            fake_kit(folder, liberty=LIBERTY.replace("TIMING_DELAY_7x7ds1", "OTHER"))
            with self.assertRaises(ss.BenchError):
                ss.least_load_pf(folder)
            fake_kit(folder, liberty=LIBERTY.replace('"0.001,', '"fast,'))
            with self.assertRaises(ss.BenchError):
                ss.least_load_pf(folder)
            fake_kit(folder, liberty=LIBERTY.replace("total_output_net_capacitance",
                                                     "input_net_transition"))
            with self.assertRaises(ss.BenchError):
                ss.least_load_pf(folder)


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------
# Figures of the stand-in double-drive flip-flop of FakeDelays below
DELAY_OUTPUT = """\
Q_cell_rise_ps = 626.386
Q_rise_transition_ps = 439.732
Q_cell_fall_ps = 534.342
Q_fall_transition_ps = 329.521
"""
DELAY_SWAPPED = """\
Q_cell_rise_ps = 534.342
Q_rise_transition_ps = 329.521
Q_cell_fall_ps = 626.386
Q_fall_transition_ps = 439.732
"""
LOADS = (0.216, 0.001, 0.0)


class FakeDelays:
    """Stand-in delay bench: the delay and transition of DELAY_OUTPUT with
    the other output unloaded, each less by 100 and 10 ps per pF of it."""
    BASE = {"rise": (626.386, 439.732), "fall": (534.342, 329.521)}

    def __init__(self):
        self.cells = set()

    def run(self, runner, tag, output, edge, slew, load_pf, other_pf):
        self.cells.add(runner.cell.name)
        cell, transition = self.BASE[edge]
        return {"cell_ps": cell - 100 * other_pf, "transition_ps": transition - 10 * other_pf}


class DelayCompareTest(unittest.TestCase):
    def test_delay_just_inside_limit_passes(self):
        self.assertTrue(ss.compare_delay("d", [600.0, 626.999], 626.0, (0.1, 0.0)).passed)
        self.assertTrue(ss.compare_delay("d", [625.001, 600.0], 626.0, (0.1, 0.0)).passed)

    def test_delay_just_past_limit_fails(self):
        self.assertFalse(ss.compare_delay("d", [600.0, 627.001], 626.0, (0.1, 0.0)).passed)
        self.assertFalse(ss.compare_delay("d", [624.999, 600.0], 626.0, (0.1, 0.0)).passed)

    def test_slowest_run_is_compared_in_both_orders(self):
        for runs in ([605.374, 625.588, 626.386], [626.386, 625.588, 605.374]):
            with self.subTest(runs=runs):
                result = ss.compare_delay("d", runs, 626.386, LOADS)
                self.assertTrue(result.passed)
                self.assertIn("slowest of", result.line())
                self.assertFalse(ss.compare_delay("d", runs, 605.374, LOADS).passed)

    def test_factor_of_two_fails(self):
        self.assertFalse(ss.compare_delay("d", [626.386], 2 * 626.386, (0.1,)).passed)
        self.assertFalse(ss.compare_delay("d", [626.386], 626.386 / 2, (0.1,)).passed)

    def test_run_count_other_than_load_count_fails(self):
        self.assertFalse(ss.compare_delay("d", [626.386], 626.386, LOADS).passed)
        self.assertFalse(ss.compare_delay("d", [], 626.386, ()).passed)

    def test_run_with_error_fails_its_checks(self):
        figures, _ = ss.parse_output(DELAY_OUTPUT, "d.txt")
        good = {"cell_ps": 626.386, "transition_ps": 439.732}
        runs = {"rise": [good, ss.SimError("d: no result for measure t_out"), good],
                "fall": [{"cell_ps": 534.342, "transition_ps": 329.521}] * 3}
        results = ss.delay_checks(figures, "Q", runs, LOADS, lambda line: None)
        self.assertEqual([result.passed for result in results], [False, False, True, True])
        self.assertIn("t_out", results[0].line())

    def outcome(self, edge="rise", start=0.0, clock_shift=0.0):
        _, bench = ss.delay_deck("pdk", DOUBLE, "Q", edge, 0.3294, 0.216, 0.0)
        found = {"t_clock": (bench.test_edge + clock_shift) * 1e-9,
                 "t_data": bench.data_edges[0] * 1e-9, "v_start": start,
                 "t_out": (bench.test_edge + 0.626) * 1e-9,
                 "t_first": (bench.test_edge + 0.4) * 1e-9,
                 "t_second": (bench.test_edge + 0.84) * 1e-9}
        return ss.delay_outcome("d", edge, bench, found)

    def test_delay_outcome(self):
        outcome = self.outcome()
        self.assertAlmostEqual(outcome["cell_ps"], 626.0, places=6)
        self.assertAlmostEqual(outcome["transition_ps"], 440.0, places=6)

    def test_output_off_its_rail_at_the_test_ramp_fails(self):
        self.assertAlmostEqual(self.outcome(start=0.0011)["cell_ps"], 626.0, places=6)
        with self.assertRaises(ss.SimError):
            self.outcome(start=0.0013)
        with self.assertRaises(ss.SimError):
            self.outcome("fall", start=0.0)
        self.assertAlmostEqual(self.outcome("fall", start=1.1989)["cell_ps"], 626.0, places=6)

    def test_clock_off_its_plan_fails(self):
        with self.assertRaises(ss.BenchError):
            self.outcome(clock_shift=0.0001)


# ----------------------------------------------------------------------------
# Cases file
# ----------------------------------------------------------------------------
CASES = """\
[[point]]
cell       = "cells/sg13g2_dfrbpq_1.toml"
data_slew  = 0.0186
clock_slew = 1.263
edge       = "fall"

[[delay]]
cell   = "cells/sg13g2_dfrbp_2.toml"
output = "Q"
slew   = 0.3294
load   = 0.216
"""


class CasesTest(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cases.toml"
            path.write_text(text)
            return ss.read_cases(path)

    def test_committed_cases_parse(self):
        cases = ss.read_cases(ROOT / "tests" / "cases" / "second_sim" / "new_cells.toml")
        self.assertEqual([case.cell for case in cases.points], ["cells/sg13g2_dfrbpq_1.toml"])
        self.assertEqual([(case.cell, case.output) for case in cases.delays],
                         [("cells/sg13g2_dfrbp_2.toml", "Q")])
        self.assertEqual(cases.written + cases.asyncs + cases.latches, [])

    def test_cases_parse(self):
        cases = self.read(CASES)
        self.assertEqual(cases.points[0].request, {"data_slew_ns": 0.0186,
                                                   "clock_slew_ns": 1.263, "edge": "fall"})
        self.assertEqual((cases.delays[0].slew, cases.delays[0].load), (0.3294, 0.216))

    def test_bad_cases_fail(self):
        cases = {
            "edge":       CASES.replace('"fall"', '"up"'),
            "slew":       CASES.replace("0.3294", "-0.3294"),
            "text slew":  CASES.replace("0.3294", '"fast"'),
            "zero load":  CASES.replace("0.216", "0"),
            "cell":       CASES.replace("sg13g2_dfrbp_2.toml", "sg13g2_dfrbp_4.toml"),
            "extra key":  CASES + 'corner = "typ"\n',
            "missing":    CASES.replace('output = "Q"\n', ""),
            "table":      CASES + "[[flop]]\n",
            "latch keys": CASES + "[[latch]]\n",
            "twice":      CASES + CASES.split("[[delay]]")[1].join(["[[delay]]", ""]),
            "garbled":    CASES.replace("[[delay]]", "[[delay]"),
            "empty":      "",
        }
        for name, text in cases.items():
            with self.subTest(name=name), self.assertRaises(ss.ValuesError):
                self.read(text)

    def test_missing_cases_file_fails(self):
        with self.assertRaises(ss.ValuesError):
            ss.read_cases("/nonexistent/cases.toml")


# ----------------------------------------------------------------------------
# Other cells through the command line
# ----------------------------------------------------------------------------
def shifted(text, setup_ps, hold_ps):
    """Point output with every setup figure moved by setup_ps and every hold
    figure by hold_ps"""
    for name, shift in (("boundary_ps", setup_ps), ("setup_ps", setup_ps),
                        ("pushout_setup_ps", setup_ps), ("hold_ps", hold_ps),
                        ("pushout_hold_ps", hold_ps)):
        value = float(re.search(rf"^{name} = (\S+)$", text, re.M).group(1))
        text = output_with(name, f"{value + shift:.3f}", text)
    return text


class EdgeBenches(FakeBenches):
    """FakeBenches for a rising D. A falling D captures 100 ps earlier and
    needs 100 ps more hold."""
    SHIFT_NS = 0.1

    def __init__(self):
        self.cells = set()

    def capture(self, runner, tag, edge, data_slew, clock_slew, setup_ns, end_ns,
                may_miss=False):
        self.cells.add(runner.cell.name)
        shift = self.SHIFT_NS if edge == "fall" else 0.0
        run = super().capture(runner, tag, edge, data_slew, clock_slew, setup_ns + shift,
                              end_ns, may_miss)
        if run is not None:
            run["d_to_q_ps"] -= shift * 1e3
        return run

    def glitch(self, runner, tag, edge, data_slew, clock_slew, hold_ns, tccq_ns):
        shift = self.SHIFT_NS if edge == "fall" else 0.0
        return super().glitch(runner, tag, edge, data_slew, clock_slew, hold_ns - shift, tccq_ns)

    def pulse(self, runner, tag, edge, data_slew, clock_slew, hold_ns, tccq_ns):
        shift = self.SHIFT_NS if edge == "fall" else 0.0
        return super().pulse(runner, tag, edge, data_slew, clock_slew, hold_ns - shift, tccq_ns)


RISE_CASE = output_with("clock_slew_ns", "1.263", POINT_OUTPUT)
FALL_CASE = shifted(RISE_CASE, -100.0, 100.0)
CASE_PREFIX = "sg13g2_dfrbpq_1."
DELAY_PREFIX = "sg13g2_dfrbp_2.Q."


class CaseTest(unittest.TestCase):
    """Stand-in Slipcq and stand-in decks, with the cases of the committed
    cases file."""

    def run_main(self, case_point=FALL_CASE, delay=DELAY_OUTPUT, point=POINT_OUTPUT,
                 cases=ROOT / "tests" / "cases" / "second_sim" / "new_cells.toml",
                 netlist=NETLIST):
        self.benches, self.delays = EdgeBenches(), FakeDelays()
        with tempfile.TemporaryDirectory() as folder, contextlib.ExitStack() as stack:
            fake_kit(folder, netlist=netlist)
            for name, fake in (("capture_run", self.benches.capture),
                               ("tccq_run", self.benches.tccq),
                               ("glitch_run", self.benches.glitch),
                               ("pulse_run", self.benches.pulse),
                               ("cap_run", self.benches.cap), ("delay_run", self.delays.run)):
                stack.enter_context(mock.patch.object(ss, name, fake))
            out = io.StringIO()
            arguments = ["--work", str(Path(folder) / "run"),
                         "--slipcq", fake_slipcq(folder, point=point, case_point=case_point,
                                                 delay=delay),
                         "--point", "0.0186,2.5074", "--edges", "rise", "--cases", str(cases),
                         "--pdk-root", folder, "--ngspice", sys.executable, "--jobs", "2"]
            with contextlib.redirect_stdout(out):
                status = ss.main(arguments)
            return status, out.getvalue()

    def line(self, out, name):
        lines = [line for line in out.splitlines() if line.split()[1:2] == [name]]
        self.assertEqual(len(lines), 1, f"{name} in {out}")
        return lines[0]

    def passed(self, out, name):
        return self.line(out, name).startswith("PASS")

    def test_consistent_cases_pass(self):
        status, out = self.run_main()
        self.assertEqual(status, 0, out)
        self.assertTrue(self.passed(out, "slipcq.sg13g2_dfrbpq_1.point.fall"))
        for name in ("tccq",) + ss.CASE_CHECKS:
            self.assertTrue(self.passed(out, f"{CASE_PREFIX}{name}.fall"), name)
        for name in ("boundary", "hold_reference", "pushout_hold", "cap_D"):
            self.assertNotIn(f"{CASE_PREFIX}{name}", out)
        self.assertTrue(self.passed(out, "slipcq.sg13g2_dfrbp_2.delay.Q"))
        for name in ss.DELAY_NAMES:
            self.assertTrue(self.passed(out, DELAY_PREFIX + name), name)
        self.assertIn("sg13g2_dfrbpq_1", self.benches.cells)
        self.assertEqual(self.delays.cells, {"sg13g2_dfrbp_2"})
        for name in ss.CHECK_NAMES + ("tccq", "cap_D"):
            self.assertTrue(self.passed(out, f"{name}.rise"), name)

    def test_rise_figures_for_a_falling_point_fail(self):
        status, out = self.run_main(case_point=RISE_CASE)
        self.assertNotEqual(status, 0)
        for name in ("min_dq", "hold", "pushout_setup"):
            self.assertFalse(self.passed(out, f"{CASE_PREFIX}{name}.fall"), name)

    def test_swapped_delays_fail(self):
        status, out = self.run_main(delay=DELAY_SWAPPED)
        self.assertNotEqual(status, 0)
        for name in ss.DELAY_NAMES:
            self.assertFalse(self.passed(out, DELAY_PREFIX + name), name)

    def test_doubled_delay_fails(self):
        delay = output_with("Q_cell_rise_ps", "1252.772", DELAY_OUTPUT)
        status, out = self.run_main(delay=delay)
        self.assertNotEqual(status, 0)
        self.assertFalse(self.passed(out, DELAY_PREFIX + "cell_rise"))
        self.assertTrue(self.passed(out, DELAY_PREFIX + "cell_fall"))

    def test_delay_just_past_limit_fails(self):
        for value, verdict in (("627.385", True), ("627.387", False), ("625.387", True),
                               ("625.385", False)):
            with self.subTest(value=value):
                _, out = self.run_main(delay=output_with("Q_cell_rise_ps", value, DELAY_OUTPUT))
                self.assertEqual(self.passed(out, DELAY_PREFIX + "cell_rise"), verdict)

    def test_missing_delay_line_fails(self):
        status, out = self.run_main(delay=output_without("Q_fall_transition_ps", DELAY_OUTPUT))
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL slipcq.sg13g2_dfrbp_2.delay.Q error: slipcq_sg13g2_dfrbp_2_delay_Q"
                      ".txt: missing Q_fall_transition_ps", out)
        self.assertIn(f"FAIL {DELAY_PREFIX}fall_transition error: Q_fall_transition_ps not "
                      "printed", out)
        self.assertTrue(self.passed(out, DELAY_PREFIX + "cell_fall"))

    def test_garbled_delay_output_fails(self):
        status, out = self.run_main(delay=output_with("Q_cell_fall_ps", "534.3.42", DELAY_OUTPUT))
        self.assertNotEqual(status, 0)
        self.assertFalse(self.passed(out, "slipcq.sg13g2_dfrbp_2.delay.Q"))
        self.assertFalse(self.passed(out, DELAY_PREFIX + "cell_fall"))
        status, out = self.run_main(delay=DELAY_OUTPUT + "Q cell rise 626\n")
        self.assertNotEqual(status, 0)
        self.assertFalse(self.passed(out, "slipcq.sg13g2_dfrbp_2.delay.Q"))

    def test_empty_delay_output_fails(self):
        status, out = self.run_main(delay="")
        self.assertNotEqual(status, 0)
        for name in ss.DELAY_NAMES:
            self.assertFalse(self.passed(out, DELAY_PREFIX + name), name)

    def test_figures_of_another_output_fail(self):
        extra = DELAY_OUTPUT + "Q_N_cell_rise_ps = 548.400\n"
        status, out = self.run_main(delay=extra)
        self.assertNotEqual(status, 0)
        self.assertIn("other figures Q_N_cell_rise_ps", out)

    def test_missing_case_point_line_fails_its_checks(self):
        status, out = self.run_main(case_point=output_without("pushout_setup_ps", FALL_CASE))
        self.assertNotEqual(status, 0)
        self.assertFalse(self.passed(out, "slipcq.sg13g2_dfrbpq_1.point.fall"))
        self.assertFalse(self.passed(out, f"{CASE_PREFIX}pushout_setup.fall"))
        self.assertTrue(self.passed(out, f"{CASE_PREFIX}min_dq.fall"))

    def test_garbled_case_point_fails(self):
        status, out = self.run_main(case_point=output_with("hold_ps", "148.1x", FALL_CASE))
        self.assertNotEqual(status, 0)
        self.assertFalse(self.passed(out, "slipcq.sg13g2_dfrbpq_1.point.fall"))
        self.assertFalse(self.passed(out, f"{CASE_PREFIX}hold.fall"))

    def test_case_point_for_the_other_edge_fails(self):
        status, out = self.run_main(case_point=FALL_CASE.replace("edge = {edge}", "edge = rise"))
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL slipcq.sg13g2_dfrbpq_1.point.fall error: edge differ", out)
        self.assertNotIn(f"{CASE_PREFIX}min_dq", out)

    def test_cell_missing_from_the_kit_fails(self):
        status, out = self.run_main(netlist=NETLIST.replace("sg13g2_dfrbpq_1", "other"))
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL setup.sg13g2_dfrbpq_1 error: no subcircuit", out)
        self.assertTrue(self.passed(out, DELAY_PREFIX + "cell_rise"))

    def test_cases_without_slipcq_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.txt"
            path.write_text(GOOD_VALUES)
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                status = ss.main(["--work", str(Path(folder) / "run"), "--values", str(path),
                                  "--cases", str(path), "--ngspice", "no-such-ngspice"])
            self.assertNotEqual(status, 0)
            self.assertIn("FAIL arguments error: --cases needs --slipcq", out.getvalue())

    def test_garbled_cases_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cases.toml"
            path.write_text(CASES.replace("[[delay]]", "[[delay]"))
            status, out = self.run_main(cases=path)
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL arguments error: cannot read cases file", out)
        self.assertNotIn("slipcq.point", out)


# ----------------------------------------------------------------------------
# Scan cell states and clear and preset arcs
# ----------------------------------------------------------------------------
SCAN = ROOT / "cells" / "sg13g2_sdfbbp_1.toml"
SCAN_CASES = ROOT / "tests" / "cases" / "second_sim" / "scan_cell.toml"
SCE_FALLS = ss.state_cell(SCAN, NETLIST, "SCE", {"D": 1, "SCD": 0}, True)
SCE_RISES = ss.state_cell(SCAN, NETLIST, "SCE", {"D": 0, "SCD": 1}, False)
SCD_STATE = ss.state_cell(SCAN, NETLIST, "SCD", {"SCE": 1, "D": 0}, False)
SCAN_SIDE = {"SCE": 0, "SCD": 0}


class StateCellTest(unittest.TestCase):
    def test_data_pin_named_like_a_role_node_is_renamed(self):
        self.assertEqual(SCE_FALLS.dut(),
                         "xdut q q_n clk d_side reset_b scd d set_b vdd vss sg13g2_sdfbbp_1")
        self.assertEqual(SCD_STATE.dut(),
                         "xdut q q_n clk d_side reset_b d sce set_b vdd vss sg13g2_sdfbbp_1")
        self.assertIn("vd_side d_side 0 1.2", SCE_FALLS.side_sources())
        self.assertIn("vscd scd 0 0", SCE_FALLS.side_sources())
        self.assertIn("vd_side d_side 0 0", SCD_STATE.side_sources())
        self.assertIn("vsce sce 0 1.2", SCD_STATE.side_sources())
        self.assertIn("vset_b set_b 0 1.2", SCD_STATE.side_sources())

    def test_inverted_state_measures_the_opposite_q_edge(self):
        for cell, q_edge in ((SCE_FALLS, "fall"), (SCE_RISES, "rise")):
            with self.subTest(cell=cell.side):
                capture = ss.capture_deck("pdk", cell, "rise", 0.0186, 0.0186, 0.2, 1.5)[0]
                self.assertIn("v(d)=0.6 rise=1", capture)
                self.assertIn(f"v(q)=0.6 {q_edge}=1", capture)
                pulse = ss.pulse_deck("pdk", cell, "rise", 0.0186, 0.0186, -0.1, 0.3, "p.wave")[0]
                self.assertIn(f"v(q)=0.6 {ss.opposite(q_edge)}=1", pulse)
        self.assertEqual(SCE_FALLS.q_edge("fall"), "rise")
        self.assertEqual(FLOP.q_edge("fall"), "fall")

    def test_inverted_capture_is_judged_on_q_falling(self):
        _, bench = ss.capture_deck("pdk", SCE_FALLS, "rise", 0.0186, 0.0186, 0.2, 1.5)
        found = {"t_clock": bench.test_edge * 1e-9, "t_data": bench.data_edges[0] * 1e-9,
                 "t_q": (bench.test_edge + 0.3) * 1e-9, "q_end": 0.01}
        outcome = ss.capture_outcome("c", SCE_FALLS.q_edge("rise"), bench, found)
        self.assertAlmostEqual(outcome["clock_to_q_ps"], 300.0, places=6)
        with self.assertRaises(ss.SimError):
            ss.capture_outcome("c", "rise", bench, found)

    def test_cell_with_several_constrained_pins_needs_a_state(self):
        with self.assertRaises(ss.BenchError):
            ss.load_cell(SCAN, NETLIST)

    def test_state_must_be_one_of_the_description(self):
        for pin, side in (("SCE", {"D": 1, "SCD": 1}), ("SCE", {"D": 1}), ("CLK", {}),
                          ("SCD", {"SCE": 1, "D": 0, "RESET_B": 1})):
            with self.subTest(pin=pin, side=side), self.assertRaises(ss.BenchError):
                ss.state_cell(SCAN, NETLIST, pin, side, False)


class ArcTest(unittest.TestCase):
    def arc(self, pin, output):
        return ss.Arc(ss.Description(SCAN), pin, output)

    def test_arc_kinds_follow_the_output_level(self):
        for pin, output, kind, edge, stored in (("RESET_B", "Q", "clear", "fall", 1),
                                                ("RESET_B", "Q_N", "preset", "rise", 1),
                                                ("SET_B", "Q", "preset", "rise", 0),
                                                ("SET_B", "Q_N", "clear", "fall", 0)):
            with self.subTest(pin=pin, output=output):
                arc = self.arc(pin, output)
                self.assertEqual((arc.timing_type, arc.edge, arc.stored, arc.asserted_high),
                                 (kind, edge, stored, False))
                self.assertEqual(arc.data, "D")

    def test_pin_that_neither_clears_nor_presets_fails(self):
        for pin, output in (("CLK", "Q"), ("SCE", "Q"), ("RESET_B", "QN")):
            with self.subTest(pin=pin, output=output), self.assertRaises(ss.BenchError):
                self.arc(pin, output)

    def test_arc_cell_drives_the_pin_and_holds_the_rest(self):
        cell, arc = ss.async_cell(SCAN, NETLIST, "RESET_B", "Q", SCAN_SIDE)
        self.assertEqual(cell.dut(), "xdut q q_n clk d reset_b scd sce set_b vdd vss "
                                     "sg13g2_sdfbbp_1")
        self.assertNotIn("reset_b", cell.side_sources())
        deck, _ = ss.async_deck("pdk", cell, arc, 1, 1, 0.0186, 0.0648, 0.001)
        self.assertIn("vreset_b reset_b 0 pwl(", deck)
        self.assertIn("vset_b set_b 0 1.2", deck)
        self.assertIn("v(reset_b)=0.6 fall=1", deck)
        self.assertIn("v(q)=0.6 fall=1", deck)
        self.assertIn("v(q)=0.96 fall=1", deck)
        self.assertIn("cq q 0 64.8f", deck)
        self.assertIn("cq_n q_n 0 1f", deck)
        cell, arc = ss.async_cell(SCAN, NETLIST, "SET_B", "Q_N", SCAN_SIDE)
        deck, _ = ss.async_deck("pdk", cell, arc, 0, 0, 0.0186, 0.0648, 0.0)
        self.assertIn("v(q_n)=0.6 fall=1", deck)
        self.assertIn("vreset_b reset_b 0 1.2", deck)
        self.assertNotIn("cq q 0", deck)

    def test_arc_side_levels_must_cover_exactly_the_unset_inputs(self):
        for side in ({"SCE": 0}, {"SCE": 0, "SCD": 0, "D": 1}, {"SCE": 0, "SCD": 0, "SET_B": 0},
                     {"SCE": 0, "SCD": 0, "CLK": 0}):
            with self.subTest(side=side), self.assertRaises(ss.BenchError):
                ss.async_cell(SCAN, NETLIST, "RESET_B", "Q", side)

    def bench(self, clock, data, pin="RESET_B", output="Q"):
        return ss.AsyncBench(self.arc(pin, output), clock, data, 0.0186, 0.78, 0.005)

    def test_timeline(self):
        fast = 0.0186 / 0.6
        idle_low, idle_high = self.bench(0, 1), self.bench(1, 1)
        self.assertEqual([v for _, v in idle_low.clock], [0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
        self.assertEqual([v for _, v in idle_high.clock], [0.0, 0.0, 1.2, 1.2])
        self.assertAlmostEqual(idle_low.clock[3][0], 0.2 + fast + 0.5 + 0.78)
        self.assertAlmostEqual(idle_low.test_start, idle_low.clock[4][0] + 1.0)
        self.assertEqual(idle_high.data, [(0.0, 1.2), (idle_high.stop, 1.2)])

        moved = self.bench(1, 0)
        self.assertAlmostEqual(moved.data[1][0], 0.2 + fast + 0.5 + 0.78 + 1.0)
        self.assertEqual(moved.data[2][1], 0.0)
        self.assertAlmostEqual(moved.test_start, moved.data[2][0] + 1.0)
        self.assertEqual([v for _, v in moved.asserted], [1.2, 1.2, 0.0, 0.0])
        self.assertAlmostEqual(moved.end - moved.test_edge, fast / 2 + 0.5 + 1.0 + 0.78)
        self.assertGreater(moved.stop, moved.end)

        preset = self.bench(0, 1, "SET_B")
        self.assertEqual(preset.data[0][1], 0.0)
        self.assertEqual(preset.data[2][1], 1.2)

    def outcome(self, **changes):
        arc = self.arc("RESET_B", "Q")
        bench = ss.AsyncBench(arc, 1, 1, 0.0186, 0.78, 0.005)
        found = {"t_pin": bench.test_edge * 1e-9, "v_clock": 1.2, "v_data": 1.2,
                 "v_start": 1.2, "t_out": (bench.test_edge + 0.341) * 1e-9,
                 "t_first": (bench.test_edge + 0.2) * 1e-9,
                 "t_second": (bench.test_edge + 0.401) * 1e-9}
        found.update(changes)
        return ss.async_outcome("a", arc, bench, found)

    def test_outcome(self):
        outcome = self.outcome()
        self.assertAlmostEqual(outcome["cell_ps"], 341.0, places=6)
        self.assertAlmostEqual(outcome["transition_ps"], 201.0, places=6)

    def test_outcome_off_its_plan_fails(self):
        self.assertAlmostEqual(self.outcome(v_clock=1.1989)["cell_ps"], 341.0, places=6)
        for changes, error in (({"v_clock": 1.1987}, ss.BenchError),
                               ({"v_data": 0.0}, ss.BenchError),
                               ({"v_start": 1.1987}, ss.SimError),
                               ({"v_start": 0.0}, ss.SimError),
                               ({"t_pin": 3.0e-9}, ss.BenchError)):
            with self.subTest(changes=changes), self.assertRaises(error):
                self.outcome(**changes)

    def test_missing_or_garbled_measure_fails(self):
        log = "\n".join(f"{name} = 1.0e-09" for name in ss.ASYNC_MEASURES)
        self.assertEqual(len(ss.parse_measures(log, ss.ASYNC_MEASURES)), 7)
        for text in (log.replace("t_pin = 1.0e-09", ""), log.replace("t_out = 1.0e-09",
                                                                     "t_out = 1.0e-0x9"),
                     log + "\n .meas tran t_second when v(q)=0.24 fall=1 failed!"):
            with self.subTest(text=text[-40:]), self.assertRaises(ss.SimError):
                ss.parse_measures(text, ss.ASYNC_MEASURES)


# Slipcq's clear and preset figures of the stand-in benches of FakeAsync
RESET_OUTPUT = """\
Q_cell_fall_ps = 341.007
Q_fall_transition_ps = 201.049
Q_slowest_state = CLK=1 data=1
"""
SET_OUTPUT = """\
Q_cell_rise_ps = 297.417
Q_rise_transition_ps = 267.741
Q_slowest_state = CLK=0 data=1
"""
SCAN_LOADS = (0.0648, 0.001, 0.0)


class AsyncFiguresTest(unittest.TestCase):
    def figures(self, text, status=None, pin="RESET_B"):
        arc = ss.Arc(ss.Description(SCAN), pin, "Q")
        return ss.async_figures((text, status), "slipcq.async", "a", arc)

    def test_good_output(self):
        figures, state, result = self.figures(RESET_OUTPUT)
        self.assertTrue(result.passed, result.line())
        self.assertEqual(state, (1, 1))
        self.assertEqual(figures["Q_cell_fall_ps"], 341.007)

    def test_bad_output_fails(self):
        cases = {
            "swapped sense": RESET_OUTPUT.replace("fall", "rise"),
            "other edge too": RESET_OUTPUT + "Q_cell_rise_ps = 297.417\n",
            "missing":       output_without("Q_fall_transition_ps", RESET_OUTPUT),
            "garbled":       output_with("Q_cell_fall_ps", "341.0.07", RESET_OUTPUT),
            "unparsed":      RESET_OUTPUT + "Q cell fall 341\n",
            "state level":   RESET_OUTPUT.replace("CLK=1", "CLK=2"),
            "state words":   RESET_OUTPUT.replace("CLK=1 data=1", "slowest"),
            "state twice":   RESET_OUTPUT + "Q_slowest_state = CLK=0 data=0\n",
            "no state":      output_without("Q_slowest_state", RESET_OUTPUT),
            "other output":  RESET_OUTPUT.replace("Q_slowest", "Q_N_slowest"),
            "empty":         "",
        }
        for name, text in cases.items():
            with self.subTest(name=name):
                _, state, result = self.figures(text)
                self.assertFalse(result.passed)
                if name.startswith("state") or name in ("no state", "other output", "empty"):
                    self.assertIsNone(state)

    def test_exit_status_fails_and_keeps_the_figures(self):
        figures, state, result = self.figures(RESET_OUTPUT, "a: exit status 1")
        self.assertFalse(result.passed)
        self.assertEqual((figures["Q_cell_fall_ps"], state), (341.007, (1, 1)))

    def checks(self, runs, text=RESET_OUTPUT):
        figures, state, _ = self.figures(text)
        arc = ss.Arc(ss.Description(SCAN), "RESET_B", "Q")
        return ss.async_checks(figures, arc, state, runs, SCAN_LOADS, lambda line: None, "s.")

    def runs(self, cell=341.007, transition=201.049):
        return [{"cell_ps": cell - 100 * other, "transition_ps": transition - 10 * other}
                for other in SCAN_LOADS]

    def test_checks_compare_the_slowest_of_the_loads(self):
        results = self.checks(self.runs())
        self.assertEqual([result.name for result in results],
                         ["s.RESET_B.Q.cell_fall", "s.RESET_B.Q.fall_transition"])
        self.assertTrue(all(result.passed for result in results))
        self.assertIn("clear in CLK=1 data=1", results[0].line())
        self.assertTrue(all(result.passed for result in self.checks(self.runs()[::-1])))

    def test_checks_just_past_the_limit_fail(self):
        for cell, verdict in ((342.006, True), (342.008, False), (340.008, True),
                              (340.006, False)):
            with self.subTest(cell=cell):
                self.assertEqual(self.checks(self.runs(cell=cell))[0].passed, verdict)

    def test_factor_of_two_fails(self):
        for cell in (2 * 341.007, 341.007 / 2):
            with self.subTest(cell=cell):
                self.assertFalse(self.checks(self.runs(cell=cell))[0].passed)

    def test_failed_run_fails_the_checks(self):
        runs = self.runs()
        runs[1] = ss.SimError("a_1: no result for measure t_out")
        self.assertTrue(all("t_out" in result.line() and not result.passed
                            for result in self.checks(runs)))
        results = self.checks(ss.FigureError("no slowest state from slipcq to simulate"))
        self.assertTrue(all(not result.passed for result in results))
        results = self.checks(self.runs(), output_without("Q_cell_fall_ps", RESET_OUTPUT))
        self.assertEqual([result.passed for result in results], [False, True])


# ----------------------------------------------------------------------------
# Written libraries
# ----------------------------------------------------------------------------
SCAN_INDEX = "0.0186, 0.5, 2.5074"


def library_text(kind, tables, name=None, unit="1ns",
                 variables=("constrained_pin_transition", "related_pin_transition")):
    """A library of sg13g2_sdfbbp_1 with 3 by 3 constraint tables. tables
    maps pin, timing type and edge to the value in ps at the first index of
    both axes, and every other point adds 10 ps per row and 1 ps per column."""
    lines = [f"library ({name or 'slipcq_sg13g2_typ_1p20V_25C_' + kind}) {{",
             "  /* tables of { the scan cell } */",
             f'  time_unit : "{unit}";',
             "  lu_table_template (c3) {",
             f"    variable_1 : {variables[0]};",
             f"    variable_2 : {variables[1]};",
             f'    index_1 ("{SCAN_INDEX}");',
             f'    index_2 ("{SCAN_INDEX}");',
             "  }",
             "  cell (sg13g2_sdfbbp_1) {"]
    for pin, groups in tables.items():
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        for timing_type, edges in groups.items():
            lines += ["      timing () {", '        related_pin : "CLK";',
                      f"        timing_type : {timing_type};"]
            for edge, value in edges.items():
                rows = ", \\\n".join(
                    '            "' + ", ".join(f"{(value + 10 * row + column) / 1e3:.6g}"
                                                for column in range(3)) + '"'
                    for row in range(3))
                lines += [f"        {edge}_constraint (c3) {{",
                          f'          index_1 ("{SCAN_INDEX}");',
                          f'          index_2 ("{SCAN_INDEX}");',
                          "          values ( \\", rows + " \\", "          );", "        }"]
            lines.append("      }")
        lines.append("    }")
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def state_groups(first, second, order=(0, 1), edit=None, whens=("D & !SCD", "!D & SCD")):
    """A library whose SCE setup_rising group is written once per side
    state: that of the tables first under the first when and that of
    second under the second, in the order given. edit changes the second
    group."""
    groups = []
    for tables, when in ((first, whens[0]), (second, whens[1])):
        text = library_text("notes", tables)
        start = text.index("      timing () {")
        end = text.index("\n      }\n", start) + len("\n      }\n")
        group = text[start:end]
        if when is not None:
            group = group.replace("setup_rising;\n", f'setup_rising;\n        when : "{when}";\n')
        groups.append(group)
    if edit:
        groups[1] = groups[1].replace(*edit)
    return text[:start] + "".join(groups[number] for number in order) + text[end:]


NOTES_TABLES = {"SCE": {"setup_rising": {"rise": -25.0, "fall": 36.0}},
                "SCD": {"hold_rising": {"rise": 48.12, "fall": 65.0}}}
PUSHOUT_TABLES = {"SCE": {"setup_rising": {"rise": -39.0, "fall": 20.0}}}


class LibraryTest(unittest.TestCase):
    def library(self, text, kind="notes"):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "library.lib"
            path.write_text(text)
            return ss.Library(path, kind)

    def value(self, text, *point, pin="SCE", timing_type="setup_rising", edge="rise"):
        return self.library(text).constraint_ps("sg13g2_sdfbbp_1", pin, timing_type, edge,
                                                *point)

    def test_grid_points_in_both_axes(self):
        text = library_text("notes", NOTES_TABLES)
        for point, value in (((0.0186, 0.0186), -25.0), ((0.5, 0.0186), -15.0),
                             ((0.0186, 0.5), -24.0), ((2.5074, 0.5), -4.0),
                             ((0.5, 2.5074), -13.0)):
            with self.subTest(point=point):
                self.assertAlmostEqual(self.value(text, *point), value, places=6)
        self.assertAlmostEqual(self.value(text, 0.0186, 0.0186, edge="fall"), 36.0, places=6)
        self.assertAlmostEqual(self.value(text, 0.0186, 0.0186, pin="SCD",
                                          timing_type="hold_rising"), 48.12, places=6)

    def test_point_off_the_grid_fails(self):
        text = library_text("notes", NOTES_TABLES)
        for point in ((0.1, 0.0186), (0.0186, 0.1), (2.6, 2.5074)):
            with self.subTest(point=point), self.assertRaises(ss.FigureError):
                self.value(text, *point)

    def test_missing_group_fails(self):
        text = library_text("notes", NOTES_TABLES)
        for pin, timing_type, edge, cell in (("SCE", "hold_rising", "rise", "sg13g2_sdfbbp_1"),
                                             ("D", "setup_rising", "rise", "sg13g2_sdfbbp_1"),
                                             ("SCE", "setup_rising", "rise", "sg13g2_dfrbp_1")):
            with self.subTest(pin=pin, timing_type=timing_type, cell=cell), \
                    self.assertRaises(ss.FigureError):
                self.library(text).constraint_ps(cell, pin, timing_type, edge, 0.0186, 0.0186)
        only_rise = library_text("notes", {"SCE": {"setup_rising": {"rise": -25.0}}})
        with self.assertRaises(ss.FigureError):
            self.value(only_rise, 0.0186, 0.0186, edge="fall")

    def test_group_given_twice_fails(self):
        text = library_text("notes", NOTES_TABLES)
        start = text.index("      timing () {")
        end = text.index("\n      }\n", start) + len("\n      }\n")
        doubled = text[:end] + text[start:end] + text[end:]
        self.assertEqual(doubled.count("setup_rising"), 2)
        with self.assertRaises(ss.FigureError):
            self.value(doubled, 0.0186, 0.0186)

    def test_state_groups_give_the_larger_value_in_both_orders(self):
        # The second state is below the first at the first point and above
        # it at the last column of the first row
        first = {"SCE": {"setup_rising": {"rise": -25.0, "fall": 36.0}}}
        second = {"SCE": {"setup_rising": {"rise": -30.0, "fall": 30.0}}}
        crossed = ('"-0.03, -0.029, -0.028"', '"-0.03, -0.029, -0.01"')
        for order in ((0, 1), (1, 0)):
            text = state_groups(first, second, order, crossed)
            with self.subTest(order=order):
                self.assertAlmostEqual(self.value(text, 0.0186, 0.0186), -25.0, places=6)
                self.assertAlmostEqual(self.value(text, 0.0186, 2.5074), -10.0, places=6)
                self.assertAlmostEqual(self.value(text, 0.5, 0.5, edge="fall"), 47.0, places=6)

    def test_state_groups_without_a_when_of_their_own_fail(self):
        first = {"SCE": {"setup_rising": {"rise": -25.0, "fall": 36.0}}}
        for whens in (("D & !SCD", "D & !SCD"), ("D & !SCD", None), ("D & !SCD", "")):
            text = state_groups(first, first, whens=whens)
            with self.subTest(whens=whens), self.assertRaises(ss.FigureError) as caught:
                self.value(text, 0.0186, 0.0186)
            self.assertNotIsInstance(caught.exception, ss.TableLeftOut)

    def test_state_group_without_the_table_fails(self):
        both = {"SCE": {"setup_rising": {"rise": -25.0, "fall": 36.0}}}
        fall = {"SCE": {"setup_rising": {"fall": 30.0}}}
        for order in ((0, 1), (1, 0)):
            with self.subTest(order=order), self.assertRaises(ss.FigureError) as caught:
                self.value(state_groups(both, fall, order), 0.0186, 0.0186)
            self.assertNotIsInstance(caught.exception, ss.TableLeftOut)
        with self.assertRaises(ss.TableLeftOut):
            self.value(state_groups(fall, fall), 0.0186, 0.0186)

    def test_garbled_library_fails(self):
        text = library_text("notes", NOTES_TABLES)
        cases = {
            "value":     text.replace("-0.025,", "-0.0x25,", 1),
            "row":       text.replace('"-0.025, -0.024, -0.023"', '"-0.025, -0.024"', 1),
            "index":     text.replace(f'index_2 ("{SCAN_INDEX}");', 'index_2 ("0.0186, 0.5");', 3),
            "no values": text.replace("values (", "numbers (", 1),
            "variables": library_text("notes", NOTES_TABLES,
                                      variables=("related_pin_transition",
                                                 "constrained_pin_transition")),
            "unit":      library_text("notes", NOTES_TABLES, unit="1ps"),
            "braces":    text[:-3],
            "template":  text.replace("lu_table_template (c3)", "lu_table_template (c4)"),
        }
        for name, garbled in cases.items():
            with self.subTest(name=name), self.assertRaises(ss.FigureError):
                self.value(garbled, 0.0186, 0.0186)

    def test_library_of_the_other_kind_fails(self):
        with self.assertRaises(ss.FigureError):
            self.library(library_text("notes", NOTES_TABLES), "pushout")
        with self.assertRaises(ss.FigureError):
            self.library(library_text("pushout", PUSHOUT_TABLES), "notes")
        with self.assertRaises(ss.FigureError):
            ss.Library("/nonexistent/slipcq_sg13g2_typ_1p20V_25C_notes.lib", "notes")


class LeftOutTableTest(unittest.TestCase):
    """A table or group that the library leaves out is told apart from a
    garbled one, so that its pending row can list it."""

    def library(self, tables):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "library.lib"
            path.write_text(library_text("notes", tables))
            return ss.Library(path, "notes")

    def test_missing_table_and_missing_group_are_left_out(self):
        library = self.library({"SCE": {"setup_rising": {"fall": 36.0}}})
        with self.assertRaises(ss.TableLeftOut) as caught:
            library.constraint_ps("sg13g2_sdfbbp_1", "SCE", "setup_rising", "rise", 0.0186, 0.0186)
        self.assertEqual(caught.exception.arc, "sg13g2_sdfbbp_1/SCE/CLK/setup_rising/rise_constraint")
        with self.assertRaises(ss.TableLeftOut) as caught:
            library.constraint_ps("sg13g2_sdfbbp_1", "SCE", "hold_rising", "fall", 0.0186, 0.0186)
        self.assertEqual(caught.exception.arc, "sg13g2_sdfbbp_1/SCE/CLK/hold_rising/fall_constraint")
        self.assertAlmostEqual(library.constraint_ps("sg13g2_sdfbbp_1", "SCE", "setup_rising", "fall",
                                                     0.0186, 0.0186), 36.0, places=6)

    def test_pending_list_read_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pending"
            path.write_text("# open items\nslipcq:arc:c/SCE/CLK/setup_rising/rise_constraint/min_dq  left out\n")
            self.assertEqual(ss.read_pending(path),
                             {"slipcq:arc:c/SCE/CLK/setup_rising/rise_constraint/min_dq": "left out"})
            path.write_text("slipcq:arc:c/SCE\n")
            with self.assertRaises(ss.ValuesError):
                ss.read_pending(path)
            with self.assertRaises(ss.ValuesError):
                ss.read_pending(Path(folder) / "absent")

    def test_listed_result_is_neither_passed_nor_failed(self):
        result = ss.Result("sg13g2_sdfbbp_1.SCE.min_dq.rise", False, "left out", listed=True)
        self.assertTrue(result.line().startswith("LISTED "))


# ----------------------------------------------------------------------------
# Written constraints
# ----------------------------------------------------------------------------
class WrittenCompareTest(unittest.TestCase):
    A = ("SCE(D=1,SCD=0)", 589.0, 559.0, 569.0)
    B = ("SCE(D=0,SCD=1)", 549.0, 559.0, 569.0)

    def min_dq(self, *states):
        return ss.compare_written_min_dq("m", list(states), -25.0)

    def test_min_dq_written_state_least_and_other_earlier_passes_in_both_orders(self):
        for states in ((self.A, self.B), (self.B, self.A)):
            with self.subTest(first=states[0][0]):
                result = self.min_dq(*states)
                self.assertTrue(result.passed, result.line())
                self.assertIn("SCE(D=1,SCD=0) D-to-Q 589.000 / 559.000 / 569.000 ps "
                              "(least here, written)", result.line())
                self.assertIn("(least earlier)", result.line())

    def test_min_dq_neighbours_at_the_noise_limit(self):
        label = self.A[0]
        self.assertTrue(self.min_dq((label, 558.7, 559.0, 558.7), self.B).passed)
        self.assertFalse(self.min_dq((label, 589.0, 559.0, 558.69), self.B).passed)
        self.assertFalse(self.min_dq((label, 558.69, 559.0, 569.0), self.B).passed)

    def test_min_dq_other_state_least_later_fails_in_both_orders(self):
        later = ("SCE(D=0,SCD=1)", 569.0, 559.0, 549.0)
        for states in ((self.A, later), (later, self.A)):
            with self.subTest(first=states[0][0]):
                result = self.min_dq(*states)
                self.assertFalse(result.passed)
                self.assertIn("(least later)", result.line())

    def test_min_dq_without_a_least_state_fails(self):
        self.assertFalse(self.min_dq(self.B, ("SCE(D=1,SCD=0)", 540.0, 559.0, 569.0)).passed)

    def test_min_dq_without_a_capture_fails(self):
        label = self.A[0]
        self.assertTrue(self.min_dq((label, None, 559.0, 569.0), self.B).passed)
        self.assertFalse(self.min_dq((label, None, None, 569.0), self.B).passed)
        self.assertFalse(self.min_dq((label, 589.0, 559.0, None), self.B).passed)
        self.assertIn("no capture / no capture / 569.000 ps (no capture)",
                      self.min_dq((label, None, None, 569.0), self.B).line())

    def pushout(self, *states):
        return ss.compare_written_pushout("p", list(states), -39.0)

    def test_pushout_limits_in_both_orders(self):
        limit = 1.10 * 584.0 + ss.PUSHOUT_SLACK_PS
        written = ("SCE(D=1,SCD=0)", limit, None, 584.0)
        other = ("SCE(D=0,SCD=1)", 584.0, 584.0, 584.0)
        for states in ((written, other), (other, written)):
            with self.subTest(first=states[0][0]):
                result = self.pushout(*states)
                self.assertTrue(result.passed, result.line())
                self.assertIn("(pushed out earlier, written)", result.line())
                self.assertIn("(within earlier too)", result.line())
        past = ("SCE(D=1,SCD=0)", limit + 0.002, None, 584.0)
        self.assertFalse(self.pushout(past, other).passed)
        self.assertFalse(self.pushout(other, past).passed)

    def test_pushout_back_run_at_the_limit(self):
        other = ("SCE(D=0,SCD=1)", 584.0, 584.0, 584.0)
        self.assertTrue(self.pushout(("A", 640.0, 642.401, 584.0), other).passed)
        self.assertFalse(self.pushout(("A", 640.0, 642.399, 584.0), other).passed)

    def test_pushout_without_capture_at_the_written_setup_fails(self):
        self.assertFalse(self.pushout(("A", None, None, 584.0),
                                      ("B", 640.0, 660.0, 584.0)).passed)

    def hold(self, *states):
        return ss.compare_written_hold("h", list(states), 48.12)

    def test_hold_limits(self):
        quiet, settled, unsettled = 0.001, ss.Settled(500.0, 0.001), ss.Settled(None, None)
        limit = ss.GLITCH_SHARE * ss.VDD
        self.assertTrue(self.hold(("SCD", quiet, settled, 1.2, settled)).passed)
        self.assertTrue(self.hold(("SCD", quiet, settled, quiet, unsettled)).passed)
        self.assertTrue(self.hold(("SCD", limit - 1e-6, settled, limit, settled)).passed)
        self.assertFalse(self.hold(("SCD", limit, settled, 1.2, settled)).passed)
        self.assertFalse(self.hold(("SCD", quiet, ss.Settled(500.0, limit), 1.2, settled)).passed)
        self.assertFalse(self.hold(("SCD", quiet, settled, limit - 1e-6, settled)).passed)

    def test_hold_of_several_states_in_both_orders(self):
        quiet, settled = 0.001, ss.Settled(500.0, 0.001)
        written = ("A", quiet, settled, 1.2, settled)
        earlier = ("B", quiet, settled, quiet, settled)
        late = ("B", 1.2, settled, 1.2, settled)
        for states in ((written, earlier), (earlier, written)):
            with self.subTest(first=states[0][0]):
                self.assertTrue(self.hold(*states).passed)
        for states in ((written, late), (late, written)):
            with self.subTest(first=states[0][0]):
                result = self.hold(*states)
                self.assertFalse(result.passed)
                self.assertIn("(disturbed at the hold)", result.line())


SCAN_CASE_TEXT = (ROOT / "tests" / "cases" / "second_sim" / "scan_cell.toml").read_text()


class ScanCasesTest(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cases.toml"
            path.write_text(text)
            return ss.read_cases(path)

    def test_committed_scan_cases_parse(self):
        cases = ss.read_cases(SCAN_CASES)
        self.assertEqual([(case.pin, case.constraint, case.checks) for case in cases.written],
                         [("SCE", "setup", ("min_dq", "pushout_setup")),
                          ("SCD", "hold", ("hold",))])
        sce = cases.written[0]
        self.assertEqual(sce.states, [({"D": 1, "SCD": 0}, True), ({"D": 0, "SCD": 1}, False)])
        self.assertEqual([sce.label(side) for side, _ in sce.states],
                         ["SCE(D=1,SCD=0)", "SCE(D=0,SCD=1)"])
        self.assertEqual(cases.written[1].label({"SCE": 1, "D": 0}), "SCD")
        self.assertEqual([(case.related, case.output, case.side) for case in cases.asyncs],
                         [("RESET_B", "Q", SCAN_SIDE), ("SET_B", "Q", SCAN_SIDE)])

    def test_committed_states_are_those_of_the_cell(self):
        description = ss.Description(SCAN)
        for case in ss.read_cases(SCAN_CASES).written:
            with self.subTest(pin=case.pin):
                self.assertCountEqual([side for side, _ in case.states],
                                      description.states_of(case.pin))

    def test_bad_scan_cases_fail(self):
        text = SCAN_CASE_TEXT
        cases = {
            "constraint":  text.replace('"hold"', '"removal"'),
            "inverted":    text.replace("inverted = true", 'inverted = "yes"'),
            "level":       text.replace("{ D = 1, SCD = 0 }", "{ D = 2, SCD = 0 }"),
            "true level":  text.replace("{ D = 1, SCD = 0 }", "{ D = true, SCD = 0 }"),
            "state twice": text.replace("{ D = 0, SCD = 1 }", "{ D = 1, SCD = 0 }"),
            "no states":   text.replace("    { side = { SCE = 1, D = 0 }, inverted = false },\n",
                                        ""),
            "state key":   text.replace("inverted = false }", "inverted = false, pin = 1 }"),
            "pin":         text.replace('pin        = "SCE"', 'pin        = "S CE"'),
            "side":        text.replace("side    = { SCE = 0, SCD = 0 }", 'side    = "low"', 1),
            "async key":   text.replace('related = "SET_B"', 'pin = "SET_B"'),
            "load":        text.replace("0.0648", "0", 1),
            "twice":       text + text[text.index("[[async]]"):],
        }
        for name, bad in cases.items():
            with self.subTest(name=name), self.assertRaises(ss.ValuesError):
                self.read(bad)


class ScanBenches(FakeBenches):
    """FakeBenches for the scan cell. The SCE state whose Q moves against
    SCE sets the setups, and the other captures as the first does 50 ps
    later, so every setup of it is 50 ps less."""
    SHIFT_NS = 0.05

    def capture(self, runner, tag, edge, data_slew, clock_slew, setup_ns, end_ns,
                may_miss=False):
        cell = runner.cell
        shift = (self.SHIFT_NS if cell.name == "sg13g2_sdfbbp_1" and not cell.follower_inverted
                 else 0.0)
        run = super().capture(runner, tag, edge, data_slew, clock_slew, setup_ns + shift,
                              end_ns, may_miss)
        if run is not None:
            run["d_to_q_ps"] -= shift * 1e3
        return run


class FakeAsync:
    """Stand-in clear and preset bench with the figures of RESET_OUTPUT and
    SET_OUTPUT with the other output unloaded, each less by 100 and 10 ps
    per pF of it"""
    BASE = {"RESET_B": (341.007, 201.049), "SET_B": (297.417, 267.741)}

    def __init__(self):
        self.runs = []

    def run(self, runner, tag, arc, clock_level, data_level, slew, load_pf, other_pf):
        self.runs.append((arc.pin, clock_level, data_level, other_pf))
        cell, transition = self.BASE[arc.pin]
        return {"cell_ps": cell - 100 * other_pf, "transition_ps": transition - 10 * other_pf}


SCAN_PREFIX = "sg13g2_sdfbbp_1."


def slipcq_stand_in(asyncs):
    """Slipcq's outputs in place of its runs, so no process is started. A
    run with --related prints the text of that pin in asyncs."""
    def run(binary, arguments, work, tag, pdk_root):
        if arguments[0] == "point":
            return POINT_OUTPUT.format(edge=arguments[arguments.index("--edge") + 1]), None
        if arguments[0] == "capacitance":
            return CAP_OUTPUT, None
        return asyncs[arguments[arguments.index("--related") + 1]], None
    return run


class ScanTest(unittest.TestCase):
    """Stand-in Slipcq, libraries and decks, with the committed scan cases."""

    def run_main(self, notes=NOTES_TABLES, pushout=PUSHOUT_TABLES, reset=RESET_OUTPUT,
                 cases=SCAN_CASES, libraries=("notes", "pushout")):
        self.benches, self.asyncs = ScanBenches(), FakeAsync()
        slipcq = slipcq_stand_in({"RESET_B": reset, "SET_B": SET_OUTPUT})
        with tempfile.TemporaryDirectory() as folder, contextlib.ExitStack() as stack:
            fake_kit(folder)
            for name, fake in (("capture_run", self.benches.capture),
                               ("tccq_run", self.benches.tccq),
                               ("glitch_run", self.benches.glitch),
                               ("pulse_run", self.benches.pulse),
                               ("cap_run", self.benches.cap), ("async_run", self.asyncs.run),
                               ("run_slipcq", slipcq)):
                stack.enter_context(mock.patch.object(ss, name, fake))
            paths = {}
            for kind, tables in (("notes", notes), ("pushout", pushout)):
                paths[kind] = Path(folder) / f"{kind}.lib"
                paths[kind].write_text(library_text(kind, tables))
            options = []
            for option, kind in zip(("--liberty", "--pushout-liberty"), libraries):
                if kind is not None:
                    options += [option, str(paths[kind])]
            out = io.StringIO()
            arguments = ["--work", str(Path(folder) / "run"), "--slipcq", "slipcq",
                         "--point", "0.0186,2.5074", "--edges", "rise", "--cases", str(cases),
                         *options, "--pdk-root", folder, "--ngspice", sys.executable,
                         "--jobs", "2"]
            with contextlib.redirect_stdout(out):
                status = ss.main(arguments)
            return status, out.getvalue()

    def line(self, out, name):
        lines = [line for line in out.splitlines() if line.split()[1:2] == [name]]
        self.assertEqual(len(lines), 1, f"{name} in {out}")
        return lines[0]

    def passed(self, out, name):
        return self.line(out, name).startswith("PASS")

    def test_consistent_scan_cases_pass(self):
        status, out = self.run_main()
        self.assertEqual(status, 0, out)
        min_dq = self.line(out, SCAN_PREFIX + "SCE.min_dq.rise")
        self.assertTrue(min_dq.startswith("PASS"), min_dq)
        self.assertIn("SCE(D=1,SCD=0) D-to-Q 589.000 / 559.000 / 569.000 ps (least here, "
                      "written)", min_dq)
        self.assertIn("SCE(D=0,SCD=1) D-to-Q 549.000 / 559.000 / 569.000 ps (least earlier)",
                      min_dq)
        pushout = self.line(out, SCAN_PREFIX + "SCE.pushout_setup.rise")
        self.assertTrue(pushout.startswith("PASS"), pushout)
        self.assertIn("SCE(D=1,SCD=0) clock-to-Q 640.000 ps", pushout)
        self.assertTrue(self.passed(out, SCAN_PREFIX + "SCD.hold.rise"))
        for name in ("slipcq.sg13g2_sdfbbp_1.async.RESET_B.Q",
                     "slipcq.sg13g2_sdfbbp_1.async.SET_B.Q", SCAN_PREFIX + "RESET_B.Q.cell_fall",
                     SCAN_PREFIX + "RESET_B.Q.fall_transition", SCAN_PREFIX + "SET_B.Q.cell_rise",
                     SCAN_PREFIX + "SET_B.Q.rise_transition"):
            self.assertTrue(self.passed(out, name), name)
        self.assertCountEqual(self.asyncs.runs,
                              [("RESET_B", 1, 1, load) for load in SCAN_LOADS] +
                              [("SET_B", 0, 1, load) for load in SCAN_LOADS])

    def test_setup_of_the_other_state_fails(self):
        notes = {**NOTES_TABLES, "SCE": {"setup_rising": {"rise": -75.0, "fall": 36.0}}}
        pushout = {"SCE": {"setup_rising": {"rise": -89.0, "fall": 20.0}}}
        status, out = self.run_main(notes=notes, pushout=pushout)
        self.assertNotEqual(status, 0)
        min_dq = self.line(out, SCAN_PREFIX + "SCE.min_dq.rise")
        self.assertTrue(min_dq.startswith("FAIL"), min_dq)
        self.assertIn("SCE(D=1,SCD=0) D-to-Q no capture / no capture / no capture ps "
                      "(no capture)", min_dq)
        self.assertIn("SCE(D=0,SCD=1) D-to-Q 539.000 / 509.000 / 519.000 ps (least here, "
                      "written)", min_dq)
        self.assertFalse(self.passed(out, SCAN_PREFIX + "SCE.pushout_setup.rise"))
        self.assertTrue(self.passed(out, SCAN_PREFIX + "SCD.hold.rise"))

    def test_fall_values_in_the_rise_tables_fail(self):
        swapped = lambda tables: {pin: {kind: {"rise": edges["fall"], "fall": edges["rise"]}
                                        for kind, edges in groups.items()}
                                  for pin, groups in tables.items()}
        status, out = self.run_main(notes=swapped(NOTES_TABLES), pushout=swapped(PUSHOUT_TABLES))
        self.assertNotEqual(status, 0)
        for name in ("SCE.min_dq.rise", "SCE.pushout_setup.rise", "SCD.hold.rise"):
            self.assertFalse(self.passed(out, SCAN_PREFIX + name), name)

    def test_point_that_cannot_tell_the_edges_apart_fails(self):
        for value, other, verdict in ((-25.0, -35.01, True), (-25.0, -35.0, False),
                                      (-25.0, -14.99, True), (-25.0, -15.0, False)):
            with self.subTest(value=value, other=other):
                if verdict:
                    self.assertEqual(ss.usable_point(value, other, 10.0), value)
                else:
                    with self.assertRaisesRegex(ss.FigureError, "cannot catch a swapped edge"):
                        ss.usable_point(value, other, 10.0)

    def test_point_that_cannot_tell_a_factor_of_two_fails(self):
        for value, step in ((-20.01, 10.0), (20.01, 10.0), (6.01, 3.0)):
            with self.subTest(value=value):
                self.assertEqual(ss.usable_point(value, 60.0, step), value)
        for value, step in ((-20.0, 10.0), (20.0, 10.0), (6.0, 3.0), (0.0, 3.0)):
            with self.subTest(value=value), \
                    self.assertRaisesRegex(ss.FigureError, "cannot catch a factor of 2"):
                ss.usable_point(value, 60.0, step)

    def test_points_that_cannot_tell_fail_their_checks(self):
        notes = {"SCE": {"setup_rising": {"rise": -25.0, "fall": -15.0}},
                 "SCD": {"hold_rising": {"rise": 5.9, "fall": 65.0}}}
        pushout = {"SCE": {"setup_rising": {"rise": -39.0, "fall": -36.0}}}
        status, out = self.run_main(notes=notes, pushout=pushout)
        self.assertNotEqual(status, 0)
        for name, reason in (("SCE.min_dq.rise", "swapped edge"),
                             ("SCE.pushout_setup.rise", "swapped edge"),
                             ("SCD.hold.rise", "factor of 2")):
            line = self.line(out, SCAN_PREFIX + name)
            self.assertTrue(line.startswith("FAIL"), line)
            self.assertIn(f"cannot catch a {reason}", line)

    def test_missing_library_fails_its_checks(self):
        status, out = self.run_main(libraries=(None, "pushout"))
        self.assertNotEqual(status, 0)
        for name in ("SCE.min_dq.rise", "SCD.hold.rise"):
            self.assertIn(f"FAIL {SCAN_PREFIX}{name} error: no notes library given (--liberty)",
                          out)
        self.assertTrue(self.passed(out, SCAN_PREFIX + "SCE.pushout_setup.rise"))

    def test_swapped_libraries_fail(self):
        status, out = self.run_main(libraries=("pushout", "notes"))
        self.assertNotEqual(status, 0)
        for name in ("SCE.min_dq.rise", "SCE.pushout_setup.rise", "SCD.hold.rise"):
            line = self.line(out, SCAN_PREFIX + name)
            self.assertTrue(line.startswith("FAIL"), line)
            self.assertIn("library", line)

    def test_library_without_the_table_fails(self):
        status, out = self.run_main(notes={"SCE": NOTES_TABLES["SCE"]})
        self.assertNotEqual(status, 0)
        self.assertIn(f"FAIL {SCAN_PREFIX}SCD.hold.rise error:", out)
        self.assertTrue(self.passed(out, SCAN_PREFIX + "SCE.min_dq.rise"))

    def test_swapped_clear_sense_fails(self):
        status, out = self.run_main(reset=RESET_OUTPUT.replace("fall", "rise"))
        self.assertNotEqual(status, 0)
        self.assertFalse(self.passed(out, "slipcq.sg13g2_sdfbbp_1.async.RESET_B.Q"))
        for name in ("cell_fall", "fall_transition"):
            self.assertIn(f"FAIL {SCAN_PREFIX}RESET_B.Q.{name} error: Q_{name}_ps not printed",
                          out)
        self.assertTrue(self.passed(out, SCAN_PREFIX + "SET_B.Q.cell_rise"))

    def test_doubled_clear_delay_fails(self):
        status, out = self.run_main(reset=output_with("Q_cell_fall_ps", "682.014", RESET_OUTPUT))
        self.assertNotEqual(status, 0)
        self.assertFalse(self.passed(out, SCAN_PREFIX + "RESET_B.Q.cell_fall"))
        self.assertTrue(self.passed(out, SCAN_PREFIX + "RESET_B.Q.fall_transition"))

    def test_clear_without_slowest_state_runs_no_deck(self):
        status, out = self.run_main(reset=output_without("Q_slowest_state", RESET_OUTPUT))
        self.assertNotEqual(status, 0)
        self.assertIn("no slowest state", self.line(out, SCAN_PREFIX + "RESET_B.Q.cell_fall"))
        self.assertEqual({run[0] for run in self.asyncs.runs}, {"SET_B"})

    def test_case_states_other_than_the_cell_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cases.toml"
            path.write_text(SCAN_CASE_TEXT.replace(
                "    { side = { D = 0, SCD = 1 }, inverted = false },\n", ""))
            status, out = self.run_main(cases=path)
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL setup.sg13g2_sdfbbp_1_SCE_setup_rise error:", out)
        self.assertNotIn(SCAN_PREFIX + "SCE.min_dq", out)
        self.assertTrue(self.passed(out, SCAN_PREFIX + "SCD.hold.rise"))


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------
LATCH_PATH = ROOT / "cells" / "sg13g2_dlhq_1.toml"
LATCH = ss.latch_cell(LATCH_PATH, NETLIST)
LATCH_CASES = ROOT / "tests" / "cases" / "second_sim" / "latch.toml"
LATCH_CASE_TEXT = """\
[[latch]]
cell       = "cells/sg13g2_dlhq_1.toml"
values     = "library"
data_slew  = 0.0186   # ns
clock_slew = 0.0186   # ns
"""
LATCH_PREFIX = "sg13g2_dlhq_1.D."
FAST_RAMP = 0.0186 / 0.6

# Figures of the stand-in latch of FakeLatch below, by data edge
LATCH_FIGURES = {
    "rise": {"flat": 229.924, "setup": 128.989, "pushout_setup": 96.698, "hold": -88.300,
             "pushout": -88.700},
    "fall": {"flat": 198.936, "setup": 111.523, "pushout_setup": 41.784, "hold": -33.074,
             "pushout": -33.074},
}


def latch_output(edge, flat, setup, pushout_setup, hold, pushout):
    """'slipcq point' output of the latch at D and GATE 0.0186 ns. A pulse
    closing at a hold passes the other edge's flat D-to-Q, and none at a
    hold more than 0.2 ps before the glitch hold, as in FakeLatch."""
    other = LATCH_FIGURES[ss.opposite(edge)]["flat"]
    pushout_implied = (f"pushout_hold_clock_to_q_ps = {other:.3f}\n"
                       if pushout >= hold - 0.2 - 1e-9 else "")
    return f"""\
data_slew_ns = 0.0186
clock_slew_ns = 0.0186
edge = {edge}
tccq_ps = {flat:.3f}
boundary_ps = 89.071
boundary_ok = 1
boundary_at_window_end = 0
boundary_runs = 13
setup_ps = {setup:.3f}
setup_ok = 1
setup_at_window_end = 0
setup_runs = 26
tpcq_ps = {flat + 0.5:.3f}
hold_ps = {hold:.3f}
hold_ok = 1
hold_at_window_end = 0
hold_runs = 26
hold_clock_to_q_ps = {other:.3f}
pushout_setup_ps = {pushout_setup:.3f}
pushout_setup_ok = 1
pushout_setup_at_window_end = 0
pushout_setup_runs = 13
pushout_setup_clock_to_q_ps = {flat + 2.6:.3f}
pushout_hold_ps = {pushout:.3f}
pushout_hold_ok = 1
pushout_hold_at_window_end = 0
pushout_hold_runs = 13
{pushout_implied}runs = 95
"""


LATCH_POINTS = {edge: latch_output(edge, **figures) for edge, figures in LATCH_FIGURES.items()}
LATCH_INDEX = "0.0186, 2.5074"


def latch_library_text(kind, tables):
    """A library of sg13g2_dlhq_1 with 2 by 2 constraint tables. tables
    maps timing type and edge to the value in ps at the first index of both
    axes, and every other point adds 10 ps per row and 1 ps per column."""
    lines = [f"library (slipcq_sg13g2_typ_1p20V_25C_{kind}) {{", '  time_unit : "1ns";',
             "  lu_table_template (c2) {", "    variable_1 : constrained_pin_transition;",
             "    variable_2 : related_pin_transition;", f'    index_1 ("{LATCH_INDEX}");',
             f'    index_2 ("{LATCH_INDEX}");', "  }", "  cell (sg13g2_dlhq_1) {",
             "    pin (D) {", "      direction : input;"]
    for timing_type, edges in tables.items():
        lines += ["      timing () {", '        related_pin : "GATE";',
                  f"        timing_type : {timing_type};"]
        for edge, value in edges.items():
            rows = ", \\\n".join('            "' + ", ".join(
                f"{(value + 10 * row + column) / 1e3:.7g}" for column in range(2)) + '"'
                for row in range(2))
            lines += [f"        {edge}_constraint (c2) {{", f'          index_1 ("{LATCH_INDEX}");',
                      f'          index_2 ("{LATCH_INDEX}");', "          values ( \\",
                      rows + " \\", "          );", "        }"]
        lines.append("      }")
    lines += ["    }", "  }", "}"]
    return "\n".join(lines) + "\n"


def latch_tables(figures=LATCH_FIGURES):
    notes = {"setup_falling": {edge: values["setup"] for edge, values in figures.items()},
             "hold_falling": {edge: values["hold"] for edge, values in figures.items()}}
    pushout = {"setup_falling": {edge: values["pushout_setup"]
                                 for edge, values in figures.items()},
               "hold_falling": {edge: values["pushout"] for edge, values in figures.items()}}
    return notes, pushout


class FakeLatch:
    """Stand-in latch in place of the ngspice decks, times in ps. D-to-Q is
    the flat value from the setup of LATCH_FIGURES on, 2 ps more down to
    the pushout setup, 1.2 times the flat value 4 ps below that, and there
    is no capture further down. Q held moves by 'quiet' from the glitch hold
    on, by 'near' from the pushout hold on and fully below that, and Q from
    the other level settles from 'other' (by edge) on, where the pulse
    passes the other edge's flat D-to-Q."""

    def __init__(self, figures=LATCH_FIGURES, quiet=0.001, near=0.08, other=None):
        self.figures = figures
        self.quiet = quiet
        self.near = near
        self.other = other or {edge: values["hold"] - 0.2 for edge, values in figures.items()}
        self.runs = []

    def capture(self, runner, tag, edge, data_slew, gate_slew, setup_ns, observe_ns):
        self.runs.append(tag)
        figures = self.figures[edge]
        setup = setup_ns * 1e3 + 1e-9
        if setup >= figures["setup"]:
            return figures["flat"]
        if setup >= figures["pushout_setup"]:
            return figures["flat"] + 2.0
        if setup >= figures["pushout_setup"] - 4.0:
            return 1.2 * figures["flat"]
        return None

    def glitch(self, runner, tag, edge, data_slew, gate_slew, hold_ns, flat_ns):
        self.runs.append(tag)
        hold = hold_ns * 1e3
        if hold >= self.figures[edge]["hold"] - 1e-9:
            return self.quiet
        return self.near if hold >= self.figures[edge]["pushout"] - 1e-9 else 1.2

    def pulse(self, runner, tag, edge, data_slew, gate_slew, hold_ns, flat_ns):
        self.runs.append(tag)
        if hold_ns * 1e3 >= self.other[edge] - 1e-9:
            return {"settled": ss.Settled(150.0, 0.001),
                    "d_to_q_ps": LATCH_FIGURES[ss.opposite(edge)]["flat"]}
        return {"settled": ss.Settled(None, None), "d_to_q_ps": None}

    def patches(self):
        return (("latch_capture_run", self.capture), ("latch_glitch_run", self.glitch),
                ("latch_pulse_run", self.pulse))


class LatchCellTest(unittest.TestCase):
    def test_latch_nodes(self):
        self.assertEqual(LATCH.dut(), "xdut q d clk vdd vss sg13g2_dlhq_1")
        self.assertEqual((LATCH.clock, LATCH.data, LATCH.follower), ("GATE", "D", "Q"))
        self.assertEqual(LATCH.loads(ss.LOAD_FF), "cq q 0 23.4f")
        self.assertEqual(LATCH.side_sources(), "")

    def test_other_cells_and_senses_fail(self):
        text = LATCH_PATH.read_text()
        bad = {
            "flip-flop": (ROOT / "cells" / "sg13g2_dfrbp_1.toml").read_text(),
            "open low":  text.replace('clock_edge  = "fall"', 'clock_edge  = "rise"'),
            "enable":    text.replace('enable        = "GATE"', 'enable        = "D"'),
            "data_in":   text.replace('data_in       = "D"', 'data_in       = "GATE"'),
            "inverted":  text.replace('follows        = "D"', 'follows        = "!D"'),
            "garbled":   text.replace("[latch]", "[latch"),
        }
        for name, changed in bad.items():
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                self.assertNotEqual(changed, text)
                path = Path(folder) / "latch.toml"
                path.write_text(changed)
                with self.assertRaises(ss.BenchError):
                    ss.latch_cell(path, NETLIST)
        with self.assertRaises(ss.BenchError):
            ss.load_cell(LATCH_PATH, NETLIST)
        with self.assertRaises(ss.BenchError):
            ss.latch_cell(LATCH_PATH, NETLIST.replace("sg13g2_dlhq_1", "other"))


class LatchBenchTest(unittest.TestCase):
    def check_gate(self, bench, gate_slew):
        gate_ramp = gate_slew / 0.6
        times = [t for t, _ in bench.gate]
        self.assertEqual([v for _, v in bench.gate], [0.0, 0.0, 1.2, 1.2, 0.0])
        self.assertAlmostEqual(times[1], ss.PREP_START)
        self.assertAlmostEqual(times[2] - times[1], FAST_RAMP)
        self.assertAlmostEqual(times[3], bench.test_start)
        self.assertAlmostEqual(times[4] - times[3], gate_ramp)
        self.assertAlmostEqual(bench.test_edge, bench.test_start + gate_ramp / 2)

    def test_open_a_settle_time_before_the_closing_ramp(self):
        bench = ss.LatchBench(2.5074, 0.0, [(-0.129, FAST_RAMP, 1.2)], 1.19)
        self.check_gate(bench, 2.5074)
        self.assertAlmostEqual(bench.test_start - bench.gate[2][0], 1.0)
        self.assertAlmostEqual(bench.data_edges[0], bench.test_edge - 0.129)
        self.assertAlmostEqual(bench.watch, bench.test_start)
        self.assertAlmostEqual(bench.end, bench.test_edge + 1.19)
        self.assertGreater(bench.stop, bench.end)

    def test_open_a_settle_time_before_the_first_data_ramp(self):
        setup = 1.0 + FAST_RAMP
        bench = ss.LatchBench(0.0186, 0.0, [(-setup, FAST_RAMP, 1.2)], 1.19)
        self.check_gate(bench, 0.0186)
        self.assertAlmostEqual(bench.data[1][0] - bench.gate[2][0], 1.0)
        self.assertAlmostEqual(bench.watch, bench.data[1][0])
        self.assertEqual([v for _, v in bench.data], [0.0, 0.0, 1.2])

    def test_late_edge_after_the_closing_edge(self):
        bench = ss.LatchBench(0.0186, 1.2, [(0.05, FAST_RAMP, 0.0)], 1.19)
        self.assertAlmostEqual(bench.test_start - bench.gate[2][0], 1.0)
        self.assertAlmostEqual(bench.watch, bench.test_start)
        self.assertAlmostEqual(bench.end, bench.test_edge + 0.05 + 1.19)

    def test_pulse_keyed_on_the_late_edge(self):
        for hold, first in ((-0.088, -0.088 - 1.0 - FAST_RAMP), (0.05, -1.0 - FAST_RAMP)):
            with self.subTest(hold=hold):
                _, bench = ss.latch_pulse_deck("pdk", LATCH, "rise", 0.0186, 0.0186, hold, 0.23,
                                               "p.wave")
                self.assertEqual([v for _, v in bench.data], [1.2, 1.2, 0.0, 0.0, 1.2])
                self.assertAlmostEqual(bench.data_edges[0], bench.test_edge + first)
                self.assertAlmostEqual(bench.data_edges[1], bench.test_edge + hold)
                self.assertAlmostEqual(bench.data[1][0] - bench.gate[2][0], 1.0)
                self.assertAlmostEqual(bench.end, bench.test_edge + max(0.0, hold) + 0.5 + 0.69)

    def test_bad_timelines_fail(self):
        with self.assertRaises(ss.BenchError):
            ss.LatchBench(0.0186, 0.0, [(0.0, 0.1, 1.2), (0.05, 0.1, 0.0)], 1.0)
        with self.assertRaises(ss.BenchError):
            ss.LatchBench(0.0186, 0.0, [(0.5, FAST_RAMP, 1.2)], 0.01)

    def test_decks_measure_the_closing_edge_and_q(self):
        capture, bench = ss.latch_capture_deck("pdk", LATCH, "fall", 0.0186, 0.0186, 0.111, 1.1)
        for text in ("vclk clk 0 pwl(", "v(clk)=0.6 fall=1", "v(d)=0.6 fall=1",
                     f"v(q)=0.6 fall=1 td={bench.watch:.6f}n",
                     f"find v(q) at={bench.watch:.6f}n", f"find v(q) at={bench.end:.6f}n",
                     "cq q 0 23.4f", "xdut q d clk vdd vss sg13g2_dlhq_1"):
            self.assertIn(text, capture)
        glitch, bench = ss.latch_glitch_deck("pdk", LATCH, "rise", 0.0186, 0.0186, -0.088, 0.23)
        self.assertIn(f"max v(q) from={bench.watch:.6f}n to={bench.end:.6f}n", glitch)
        self.assertIn("v(d)=0.6 rise=1", glitch)
        pulse, bench = ss.latch_pulse_deck("pdk", LATCH, "rise", 0.0186, 0.0186, -0.088, 0.23,
                                           "p.wave")
        self.assertIn("t_late  when v(d)=0.6 rise=1", pulse)
        self.assertIn("t_first when v(d)=0.6 fall=1", pulse)
        self.assertIn(f"t_q     when v(q)=0.6 fall=1 td={bench.watch:.6f}n", pulse)
        self.assertIn("wrdata p.wave v(q)", pulse)


class LatchOutcomeTest(unittest.TestCase):
    def capture(self, edge="rise", **changes):
        _, bench = ss.latch_capture_deck("pdk", LATCH, edge, 0.0186, 0.0186, 0.129, 1.19)
        found = {"t_gate": bench.test_edge * 1e-9, "t_data": bench.data_edges[0] * 1e-9,
                 "q_start": ss.old_level(edge), "t_q": (bench.data_edges[0] + 0.229) * 1e-9,
                 "q_end": ss.new_level(edge)}
        found.update(changes)
        return ss.latch_capture_outcome("c", edge, bench, found)

    def test_capture(self):
        for edge in ss.EDGES:
            with self.subTest(edge=edge):
                self.assertAlmostEqual(self.capture(edge), 229.0, places=6)
        self.assertIsNone(self.capture(t_q=None))
        self.assertIsNone(self.capture(q_end=1.2 - 0.061))
        self.assertAlmostEqual(self.capture(q_end=1.2 - 0.059), 229.0, places=6)
        self.assertAlmostEqual(self.capture(q_start=0.0011), 229.0, places=6)

    def test_capture_off_its_plan_or_unsettled_fails(self):
        _, bench = ss.latch_capture_deck("pdk", LATCH, "rise", 0.0186, 0.0186, 0.129, 1.19)
        for changes, error in (({"t_gate": (bench.test_edge + 1e-4) * 1e-9}, ss.BenchError),
                               ({"t_data": (bench.data_edges[0] - 1e-4) * 1e-9}, ss.BenchError),
                               ({"q_start": 0.0013}, ss.SimError)):
            with self.subTest(changes=changes), self.assertRaises(error):
                self.capture(**changes)

    def test_glitch_is_the_larger_excursion_from_the_stored_rail(self):
        _, bench = ss.latch_glitch_deck("pdk", LATCH, "fall", 0.0186, 0.0186, -0.03, 0.2)
        found = {"t_gate": bench.test_edge * 1e-9, "t_data": bench.data_edges[0] * 1e-9,
                 "q_start": 1.2, "q_max": 1.25, "q_min": 1.13}
        self.assertAlmostEqual(ss.latch_glitch_outcome("g", "fall", bench, found), 0.07)
        found.update(q_max=1.27, q_min=1.15)
        self.assertAlmostEqual(ss.latch_glitch_outcome("g", "fall", bench, found), 0.07)
        with self.assertRaises(ss.SimError):
            ss.latch_glitch_outcome("g", "fall", bench, dict(found, q_start=0.0))

    def pulse(self, samples=None, **changes):
        """Outcome of a rise pulse whose first D edge reaches Q 198.9 ps later"""
        _, bench = ss.latch_pulse_deck("pdk", LATCH, "rise", 0.0186, 0.0186, -0.088, 0.23,
                                       "p.wave")
        crossing = bench.data_edges[0] + 0.1989
        found = {"t_gate": bench.test_edge * 1e-9, "t_first": bench.data_edges[0] * 1e-9,
                 "t_late": bench.data_edges[1] * 1e-9, "q_start": 1.2, "t_q": crossing * 1e-9}
        found.update(changes)
        if samples is None:
            samples = [(0.0, 1.2), (crossing - 0.01, 1.2), (crossing + 0.05, 0.001),
                       (bench.stop, 0.001)]
        return ss.latch_pulse_outcome("p", "rise", bench, found, samples, 0.23), bench

    def test_pulse_settles_from_the_other_level(self):
        outcome, bench = self.pulse()
        self.assertFalse(outcome["settled"].disturbed(0.06))
        self.assertAlmostEqual(outcome["d_to_q_ps"], 198.9, places=6)
        late = [(0.0, 1.2), (bench.end - 0.2, 1.2), (bench.end - 0.19, 0.0), (bench.stop, 0.0)]
        self.assertTrue(self.pulse(late)[0]["settled"].disturbed(0.06))
        with self.assertRaises(ss.SimError):
            self.pulse(q_start=0.0)

    def test_pulse_d_to_q_only_where_q_keeps_the_first_level(self):
        self.assertIsNone(self.pulse(t_q=None)[0]["d_to_q_ps"])
        _, bench = self.pulse()
        crossing = bench.data_edges[0] + 0.1989
        for end, captured in ((0.059, True), (0.061, False)):
            with self.subTest(end=end):
                samples = [(0.0, 1.2), (crossing - 0.01, 1.2), (crossing + 0.05, 0.0),
                           (bench.end - 0.1, 0.0), (bench.end, end), (bench.stop, end)]
                outcome, _ = self.pulse(samples)
                self.assertEqual(outcome["d_to_q_ps"] is not None, captured)

    def test_pulse_off_its_plan_fails(self):
        _, bench = self.pulse()
        with self.assertRaises(ss.BenchError):
            self.pulse(t_first=(bench.data_edges[0] + 1e-4) * 1e-9)

    def test_flat_run_places_d_in_the_open_phase(self):
        calls = []

        def capture(runner, tag, edge, data_slew, gate_slew, setup_ns, observe_ns):
            calls.append((setup_ns, observe_ns))
            return 229.9 if len(calls) == 1 else None

        with mock.patch.object(ss, "latch_capture_run", capture):
            self.assertEqual(ss.flat_run(None, "f", "rise", 0.0186, 2.5074), 229.9)
            with self.assertRaisesRegex(ss.SimError, "no capture"):
                ss.flat_run(None, "f", "rise", 0.0186, 2.5074)
        self.assertAlmostEqual(calls[0][0], 1.0 + FAST_RAMP)
        self.assertAlmostEqual(calls[0][1], 0.5 + 3.0 + 2.5074 / 1.2)


class LatchCompareTest(unittest.TestCase):
    FLAT = 229.5

    def min_dq(self, at, back):
        return ss.compare_latch_min_dq("m", self.FLAT, at, back, 128.989)

    def test_min_dq_just_past_the_tolerance(self):
        flat = self.FLAT
        for at, back, verdict in ((flat + 1.0, flat + 1.001, True),
                                  (flat - 1.9, flat + 1.001, True),
                                  (flat + 1.001, flat + 2.0, False),
                                  (flat, flat + 0.999, False), (flat, flat - 2.0, False),
                                  (flat, None, True), (None, None, False)):
            with self.subTest(at=at, back=back):
                self.assertEqual(self.min_dq(at, back).passed, verdict)
        line = self.min_dq(flat - 1.0, None).line()
        self.assertIn("D-to-Q 228.500 ps (-1.000) at setup 128.989 ps (must be at most 1 ps "
                      "above)", line)
        self.assertIn("no capture at 123.989 ps (must not)", line)

    def test_hold_just_past_the_limit_in_both_directions(self):
        for second, verdict in ((-85.5, True), (-85.499, False), (-91.5, True), (-91.501, False)):
            with self.subTest(second=second):
                result = ss.compare_latch_hold("h", (second - 0.08, second), -88.5)
                self.assertEqual(result.passed, verdict)
        self.assertIn("last bracket -88.580 to -88.500 ps",
                      ss.compare_latch_hold("h", (-88.58, -88.5), -88.5).line())

    def pushout(self, at, back, **implied):
        return ss.compare_latch_pushout("p", 230.0, at, back, 96.698, **implied)

    def test_pushout_just_past_the_factor_and_slack(self):
        limit = 253.0
        for at, back, verdict in ((limit + 1.1, limit + 0.001, True), (250.0, None, True),
                                  (limit + 1.101, limit + 5.0, False), (None, None, False),
                                  (250.0, limit, False), (250.0, 240.0, False)):
            with self.subTest(at=at, back=back):
                self.assertEqual(self.pushout(at, back).passed, verdict)
        line = self.pushout(250.0, None).line()
        self.assertIn("D-to-Q 250.000 ps at setup 96.698 ps (at most 253.000 + 1.1 ps, 1.10 x "
                      "second flat D-to-Q 230.000 ps)", line)
        self.assertIn("no capture at 93.698 ps (must miss or exceed 253.000 ps)", line)

    def test_pushout_with_slipcq_d_to_q(self):
        for implied, verdict in ((254.1, True), (254.101, False)):
            with self.subTest(implied=implied):
                self.assertEqual(self.pushout(250.0, None, implied_ps=implied).passed, verdict)
        result = self.pushout(250.0, None, implied_missing="pushout_setup_clock_to_q_ps not "
                                                            "printed")
        self.assertFalse(result.passed)
        self.assertIn("slipcq D-to-Q pushout_setup_clock_to_q_ps not printed", result.line())

    def test_implied_just_past_the_limit_in_both_orders(self):
        for second, slipcq, verdict in ((200.0, 201.0, True), (201.0, 200.0, True),
                                        (200.0, 201.001, False), (201.001, 200.0, False),
                                        (None, None, True), (None, 200.0, False),
                                        (200.0, None, False)):
            with self.subTest(second=second, slipcq=slipcq):
                result = ss.compare_latch_implied("i", second, slipcq, "hold -88.300 ps")
                self.assertEqual(result.passed, verdict)
        self.assertIn("second no capture, slipcq none, at hold -88.300 ps",
                      ss.compare_latch_implied("i", None, None, "hold -88.300 ps").line())
        self.assertIn("second 200.000 ps, slipcq none",
                      ss.compare_latch_implied("i", 200.0, None, "hold -88.300 ps").line())
        self.assertIn("(at window end)", ss.compare_latch_implied("i", 200.0, 200.5, "hold",
                                                                  flagged=True).line())

    def test_root_is_bisected_after_both_ends(self):
        calls = []

        def passes(offset):
            calls.append(offset)
            return offset >= -91.234

        low, high = ss.bracketed_root(passes, -88.3)
        self.assertAlmostEqual(calls[0], -108.3)
        self.assertAlmostEqual(calls[1], -68.3)
        self.assertLessEqual(high - low, ss.RESOLUTION_PS)
        self.assertTrue(low < -91.234 <= high)

    def test_bracket_ends_that_agree_or_reverse_fail(self):
        for passes, words in ((lambda offset: True, "passes at -108.300 ps and passes at -68.300"),
                              (lambda offset: False, "fails at -108.300 ps and fails at -68.300"),
                              (lambda offset: offset < -88.3, "passes at -108.300 ps and fails")):
            with self.subTest(words=words), self.assertRaisesRegex(ss.RootError, words):
                ss.bracketed_root(passes, -88.3)

    def test_root_just_inside_and_outside_the_bracket(self):
        for root, found in ((-108.29, True), (-108.3, False), (-68.31, True), (-68.29, False)):
            with self.subTest(root=root):
                passes = lambda offset: offset >= root - 1e-9
                if found:
                    low, high = ss.bracketed_root(passes, -88.3)
                    self.assertTrue(low < root <= high + 1e-9)
                else:
                    with self.assertRaises(ss.RootError):
                        ss.bracketed_root(passes, -88.3)


class LatchHoldSearchTest(unittest.TestCase):
    def search(self, latch, edge="rise", glitch=None, pushout=None):
        figures = latch.figures[edge]
        with contextlib.ExitStack() as stack:
            for name, fake in latch.patches():
                stack.enter_context(mock.patch.object(ss, name, fake))
            return ss.latch_hold_search(None, edge, 0.0186, 0.0186, figures["flat"],
                                        figures["hold"] if glitch is None else glitch,
                                        figures["pushout"] if pushout is None else pushout)

    def test_glitch_band_just_past_five_percent(self):
        limit = ss.GLITCH_SHARE * ss.VDD
        low, high = self.search(FakeLatch(quiet=limit - 1e-4))["hold"]
        self.assertAlmostEqual(high, -88.3)
        result = self.search(FakeLatch(quiet=limit))["hold"]
        self.assertIsInstance(result, ss.RootError)
        self.assertIn("fails at -108.300 ps and fails at -68.300 ps", str(result))

    def test_pushout_band_just_past_ten_percent(self):
        limit = ss.PUSHOUT_SHARE * ss.VDD
        low, high = self.search(FakeLatch(near=limit - 1e-4))["pushout_hold"]
        self.assertTrue(low < -88.7 <= high + 1e-9 and high - low <= ss.RESOLUTION_PS)
        low, high = self.search(FakeLatch(near=limit))["pushout_hold"]
        self.assertTrue(low < -88.3 <= high + 1e-9)

    def test_glitch_hold_is_the_later_level_in_both_orders(self):
        for other, later in ((-89.5, -88.3), (-87.1, -87.1)):
            with self.subTest(other=other):
                low, high = self.search(FakeLatch(other={"rise": other}))["hold"]
                self.assertTrue(low < later <= high + 1e-9, (low, high))
                self.assertLessEqual(high - low, ss.RESOLUTION_PS)

    def test_runs_of_q_held_serve_both_searches(self):
        latch = FakeLatch(figures={"rise": dict(LATCH_FIGURES["rise"], pushout=-88.3)})
        self.search(latch)
        # Both ends and 9 halvings of 40 ps down to 0.1 ps, once for both searches
        held = [tag for tag in latch.runs if "_held_" in tag]
        self.assertEqual(len(held), 11)
        self.assertEqual(len(set(held)), 11)

    def test_missing_written_value_stops_only_its_search(self):
        result = self.search(FakeLatch(), glitch=ss.FigureError("hold_ps not printed"))
        self.assertIsInstance(result["hold"], ss.FigureError)
        self.assertIsInstance(result["pushout_hold"], tuple)


class LatchValuesTest(unittest.TestCase):
    CASE = ss.LatchCase("cells/sg13g2_dlhq_1.toml", "point", 0.0186, 0.0186)

    def values(self, points=LATCH_POINTS):
        figures = {edge: ss.parse_output(text, "p.txt")[0] for edge, text in points.items()}
        return ss.latch_values(self.CASE, LATCH, figures, {})

    def test_point_values(self):
        values = self.values()
        self.assertEqual(values["min_dq"]["rise"].value_ps, 128.989)
        self.assertEqual(values["pushout_hold"]["fall"].value_ps, -33.074)
        self.assertEqual(values["hold"]["rise"].problems, [])

    def test_flagged_or_failed_search_is_a_problem(self):
        for name, raw, problem in (("setup_at_window_end", "1", "setup_at_window_end = 1"),
                                   ("setup_ok", "0", "setup_ok = 0"),
                                   ("setup_ok", "yes", "'setup_ok' has no number")):
            with self.subTest(name=name, raw=raw):
                points = dict(LATCH_POINTS, rise=output_with(name, raw, LATCH_POINTS["rise"]))
                value = self.values(points)["min_dq"]["rise"]
                self.assertEqual(value.value_ps, 128.989)
                self.assertTrue(any(problem in text for text in value.problems), value.problems)
        points = dict(LATCH_POINTS, rise=output_without("hold_at_window_end", LATCH_POINTS["rise"]))
        self.assertIn("hold_at_window_end not printed",
                      self.values(points)["hold"]["rise"].problems)

    def test_missing_value_fails_both_edges(self):
        points = dict(LATCH_POINTS, fall=output_without("hold_ps", LATCH_POINTS["fall"]))
        values = self.values(points)
        self.assertIn("hold_ps not printed", str(values["hold"]["fall"]))
        self.assertIn("no fall value", str(values["hold"]["rise"]))
        self.assertEqual(values["min_dq"]["fall"].value_ps, 111.523)
        figures = {"rise": ss.parse_output(LATCH_POINTS["rise"], "p.txt")[0], "fall": None}
        values = ss.latch_values(self.CASE, LATCH, figures, {})
        self.assertIsInstance(values["min_dq"]["fall"], ss.FigureError)
        self.assertIsInstance(values["min_dq"]["rise"], ss.FigureError)

    def implied(self, text, name):
        return ss.latch_implied(ss.parse_output(text, "p.txt")[0], name)

    def test_implied_figures(self):
        rise = LATCH_POINTS["rise"]
        self.assertEqual(self.implied(rise, "tpcq"), 230.424)
        self.assertEqual(self.implied(rise, "pushout_setup_clock_to_q"), 232.524)
        self.assertEqual(self.implied(rise, "hold_clock_to_q"), 198.936)
        self.assertIsNone(self.implied(rise, "pushout_hold_clock_to_q"))
        self.assertEqual(self.implied(LATCH_POINTS["fall"], "pushout_hold_clock_to_q"), 229.924)
        none = output_with("hold_clock_to_q_ps", "x", rise).replace(
            "hold_clock_to_q_ps = x", "hold_clock_to_q_missing = 1")
        self.assertIsNone(self.implied(none, "hold_clock_to_q"))

    def test_missing_garbled_or_contradicting_implied_figures_fail(self):
        rise = LATCH_POINTS["rise"]
        both = rise + "hold_clock_to_q_missing = 1\n"
        bad = (
            (output_without("tpcq_ps", rise), "tpcq", "tpcq_ps not printed"),
            (output_with("pushout_setup_clock_to_q_ps", "25x", rise), "pushout_setup_clock_to_q",
             "has no number"),
            (output_without("hold_clock_to_q_ps", rise), "hold_clock_to_q",
             "hold_clock_to_q_ps not printed"),
            (both, "hold_clock_to_q", "gives both"),
            (both.replace("missing = 1", "missing = 2"), "hold_clock_to_q", "is not 0 or 1"),
            (output_with("pushout_hold_ok", "0", rise), "pushout_hold_clock_to_q",
             "pushout_hold_ok is not 1"),
            (output_with("pushout_hold_ok", "1x", rise), "pushout_hold_clock_to_q",
             "has no number"),
            (output_with("pushout_hold_clock_to_q_ps", "1x", LATCH_POINTS["fall"]),
             "pushout_hold_clock_to_q", "has no number"),
        )
        for text, name, message in bad:
            with self.subTest(name=name, message=message):
                with self.assertRaisesRegex(ss.FigureError, message):
                    self.implied(text, name)
        with self.assertRaisesRegex(ss.FigureError, "no figures"):
            ss.latch_implied(None, "tpcq")

    def test_edges_too_close_to_tell_apart_fail(self):
        for setup, verdict in ((123.989, False), (123.988, True), (133.989, False),
                               (133.99, True)):
            with self.subTest(setup=setup):
                points = dict(LATCH_POINTS, fall=output_with("setup_ps", f"{setup:.3f}",
                                                             LATCH_POINTS["fall"]))
                value = self.values(points)["min_dq"]["rise"]
                self.assertEqual(isinstance(value, ss.LatchValue), verdict)

    def library_values(self, notes, pushout):
        case = ss.LatchCase("cells/sg13g2_dlhq_1.toml", "library", 0.0186, 0.0186)
        with tempfile.TemporaryDirectory() as folder:
            libraries = {}
            for kind, tables in (("notes", notes), ("pushout", pushout)):
                path = Path(folder) / f"{kind}.lib"
                path.write_text(latch_library_text(kind, tables))
                libraries[kind] = ss.Library(path, kind)
            return ss.latch_values(case, LATCH, {}, libraries)

    def test_library_values(self):
        values = self.library_values(*latch_tables())
        self.assertAlmostEqual(values["min_dq"]["fall"].value_ps, 111.523, places=6)
        self.assertAlmostEqual(values["hold"]["rise"].value_ps, -88.3, places=6)
        self.assertAlmostEqual(values["pushout_hold"]["rise"].value_ps, -88.7, places=6)

    def test_left_out_table_fails_and_is_not_listed(self):
        notes, pushout = latch_tables()
        notes["hold_falling"] = {"rise": -88.3}
        values = self.library_values(notes, pushout)
        self.assertIsInstance(values["hold"]["fall"], ss.TableLeftOut)
        self.assertNotIsInstance(values["hold"]["fall"], ss.Listed)
        self.assertIn("no fall value", str(values["hold"]["rise"]))
        self.assertIsInstance(values["min_dq"]["rise"], ss.LatchValue)


def latch_stand_in(points):
    """Slipcq's outputs in place of its runs: the latch's from points by
    edge, the flip-flop's and its capacitances as for the first cell."""
    def run(binary, arguments, work, tag, pdk_root):
        if arguments[0] == "capacitance":
            return CAP_OUTPUT, None
        edge = arguments[arguments.index("--edge") + 1]
        if "--cell" in arguments and "dlhq" in arguments[arguments.index("--cell") + 1]:
            return points[edge], None
        return POINT_OUTPUT.format(edge=edge), None
    return run


class LatchTest(unittest.TestCase):
    """Stand-in Slipcq, libraries and decks, with the committed latch case
    or one whose values come from 'slipcq point'."""

    def run_main(self, tables=None, points=LATCH_POINTS, cases=None, latch=None,
                 values="library"):
        self.latch = latch or FakeLatch()
        notes, pushout = tables or latch_tables()
        with tempfile.TemporaryDirectory() as folder, contextlib.ExitStack() as stack:
            fake_kit(folder)
            benches = FakeBenches()
            for name, fake in (("capture_run", benches.capture), ("tccq_run", benches.tccq),
                               ("glitch_run", benches.glitch), ("pulse_run", benches.pulse),
                               ("cap_run", benches.cap), ("run_slipcq", latch_stand_in(points)),
                               *self.latch.patches()):
                stack.enter_context(mock.patch.object(ss, name, fake))
            paths = {}
            for kind, tables in (("notes", notes), ("pushout", pushout)):
                paths[kind] = Path(folder) / f"{kind}.lib"
                paths[kind].write_text(latch_library_text(kind, tables))
            if cases is None:
                cases = Path(folder) / "latch.toml"
                cases.write_text(LATCH_CASE_TEXT.replace('"library"', f'"{values}"'))
            out = io.StringIO()
            arguments = ["--work", str(Path(folder) / "run"), "--slipcq", "slipcq",
                         "--point", "0.0186,2.5074", "--edges", "rise", "--cases", str(cases),
                         "--liberty", str(paths["notes"]), "--pushout-liberty",
                         str(paths["pushout"]), "--pdk-root", folder, "--ngspice",
                         sys.executable, "--jobs", "2"]
            with contextlib.redirect_stdout(out):
                status = ss.main(arguments)
            return status, out.getvalue()

    def line(self, out, name):
        lines = [line for line in out.splitlines() if line.split()[1:2] == [name]]
        self.assertEqual(len(lines), 1, f"{name} in {out}")
        return lines[0]

    def passed(self, out, name):
        return self.line(out, name).startswith("PASS")

    def names(self, flat=False, implied=False):
        checks = (("flat",) * flat + tuple(ss.LATCH_CHECKS) +
                  tuple(name for name, _ in ss.LATCH_IMPLIED.values()) * implied)
        return [f"{LATCH_PREFIX}{check}.{edge}" for edge in ss.EDGES for check in checks]

    def test_committed_cases_parse(self):
        cases = ss.read_cases(LATCH_CASES)
        self.assertEqual([(case.cell, case.values, case.data_slew, case.clock_slew)
                          for case in cases.latches],
                         [("cells/sg13g2_dlhq_1.toml", "library", 0.0186, 0.3505),
                          ("cells/sg13g2_dlhq_1.toml", "point", 0.0186, 0.3505)])
        self.assertEqual(cases.points + cases.delays + cases.written + cases.asyncs, [])

    def test_bad_latch_cases_fail(self):
        text = LATCH_CASE_TEXT
        bad = {
            "values":  text.replace('"library"', '"kit"'),
            "missing": text.replace('values     = "library"\n', ""),
            "extra":   text + 'edge = "rise"\n',
            "slew":    text.replace("clock_slew = 0.0186", "clock_slew = -0.0186"),
            "text":    text.replace("data_slew  = 0.0186", 'data_slew  = "fast"'),
            "cell":    text.replace("sg13g2_dlhq_1.toml", "sg13g2_dlhq_2.toml"),
            "garbled": text.replace("[[latch]]", "[[latch]"),
            "twice":   text + text[text.index("[[latch]]"):],
        }
        for name, changed in bad.items():
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                self.assertNotEqual(changed, text)
                path = Path(folder) / "cases.toml"
                path.write_text(changed)
                with self.assertRaises(ss.ValuesError):
                    ss.read_cases(path)

    def test_consistent_library_case_passes(self):
        status, out = self.run_main()
        self.assertEqual(status, 0, out)
        for name in self.names():
            self.assertTrue(self.passed(out, name), name)
        self.assertNotIn(LATCH_PREFIX + "flat", out)
        for name, _ in ss.LATCH_IMPLIED.values():
            self.assertNotIn(f"{LATCH_PREFIX}{name}.", out)
        self.assertIn("D-to-Q 229.924 ps (+0.000) at setup 128.989 ps", out)
        self.assertIn("second -88.300 ps, slipcq -88.300 ps", out)
        self.assertIn("D-to-Q 231.924 ps at setup 96.698 ps (at most 252.916 + 1.1 ps", out)
        self.assertIn("D-to-Q 275.909 ps at 93.698 ps (must miss or exceed 252.916 ps)", out)

    def test_consistent_point_case_passes(self):
        status, out = self.run_main(values="point")
        self.assertEqual(status, 0, out)
        for name in self.names(flat=True, implied=True) + ["slipcq.sg13g2_dlhq_1.latch.rise",
                                                           "slipcq.sg13g2_dlhq_1.latch.fall"]:
            self.assertTrue(self.passed(out, name), name)
        self.assertIn("slipcq 232.524 ps (at most 252.916 + 1.1 ps",
                      self.line(out, LATCH_PREFIX + "pushout_setup.rise"))
        self.assertIn("second no capture, slipcq none, at pushout_hold -88.700 ps",
                      self.line(out, LATCH_PREFIX + "pushout_hold_clock_to_q.rise"))
        self.assertIn("second 229.924 ps, slipcq 229.924 ps",
                      self.line(out, LATCH_PREFIX + "pushout_hold_clock_to_q.fall"))

        # One pulse serves a glitch and a pushout hold that coincide
        pulses = [tag for tag in self.latch.runs if tag.endswith("_pulse")]
        self.assertEqual(sorted(pulses), ["fall_hold_pulse", "rise_hold_pulse",
                                          "rise_pushout_hold_pulse"])

    def test_swapped_edges_fail(self):
        swapped = {"rise": LATCH_FIGURES["fall"], "fall": LATCH_FIGURES["rise"]}
        status, out = self.run_main(tables=latch_tables(swapped))
        self.assertNotEqual(status, 0)
        for name in self.names():
            self.assertFalse(self.passed(out, name), name)
        status, out = self.run_main(points={"rise": LATCH_POINTS["fall"].replace("fall", "rise"),
                                            "fall": LATCH_POINTS["rise"].replace("rise", "fall")},
                                    values="point")
        self.assertNotEqual(status, 0)
        for name in self.names():
            self.assertFalse(self.passed(out, name), name)

    def test_doubled_values_fail(self):
        for check, key in (("min_dq", "setup"), ("pushout_setup", "pushout_setup"),
                           ("hold", "hold"), ("pushout_hold", "pushout")):
            with self.subTest(check=check):
                figures = {edge: dict(values) for edge, values in LATCH_FIGURES.items()}
                figures["rise"][key] *= 2
                status, out = self.run_main(tables=latch_tables(figures))
                self.assertNotEqual(status, 0)
                self.assertFalse(self.passed(out, f"{LATCH_PREFIX}{check}.rise"))
                self.assertTrue(self.passed(out, f"{LATCH_PREFIX}{check}.fall"))

    def test_setup_off_the_plateau_edge_fails_in_both_directions(self):
        for shift in (-1.0, 5.1):
            with self.subTest(shift=shift):
                figures = {edge: dict(values) for edge, values in LATCH_FIGURES.items()}
                figures["fall"]["setup"] += shift
                status, out = self.run_main(tables=latch_tables(figures))
                self.assertNotEqual(status, 0)
                self.assertFalse(self.passed(out, f"{LATCH_PREFIX}min_dq.fall"))

    def test_pushout_setup_off_its_limit_fails_in_both_directions(self):
        for shift, words in ((-1.0, "D-to-Q 238.723 ps at setup 40.784 ps"),
                             (3.5, "D-to-Q 200.936 ps at 42.284 ps")):
            with self.subTest(shift=shift):
                figures = {edge: dict(values) for edge, values in LATCH_FIGURES.items()}
                figures["fall"]["pushout_setup"] += shift
                status, out = self.run_main(tables=latch_tables(figures))
                self.assertNotEqual(status, 0)
                line = self.line(out, LATCH_PREFIX + "pushout_setup.fall")
                self.assertTrue(line.startswith("FAIL"), line)
                self.assertIn(words, line)
                self.assertTrue(self.passed(out, LATCH_PREFIX + "pushout_setup.rise"))

    def point_line(self, out, name, edge="rise"):
        return self.line(out, f"{LATCH_PREFIX}{name}.{edge}")

    def test_implied_d_to_q_just_past_one_ps(self):
        for name, second in (("tpcq", 229.924), ("pushout_setup_clock_to_q", 231.924),
                             ("hold_clock_to_q", 198.936)):
            for shift, verdict in ((0.999, True), (-0.999, True), (1.001, False),
                                   (-1.001, False)):
                with self.subTest(name=name, shift=shift):
                    points = dict(LATCH_POINTS, rise=output_with(
                        f"{name}_ps", f"{second + shift:.3f}", LATCH_POINTS["rise"]))
                    status, out = self.run_main(points=points, values="point")
                    self.assertEqual(status == 0, verdict, out)
                    self.assertEqual(self.passed(out, f"{LATCH_PREFIX}{name}.rise"), verdict)

    def test_flagged_pushout_setup_fails(self):
        points = dict(LATCH_POINTS, fall=output_with("pushout_setup_at_window_end", "1",
                                                     LATCH_POINTS["fall"]))
        status, out = self.run_main(points=points, values="point")
        self.assertNotEqual(status, 0)
        line = self.point_line(out, "pushout_setup", "fall")
        self.assertTrue(line.startswith("FAIL"), line)
        self.assertIn("slipcq reports pushout_setup_at_window_end = 1", line)
        self.assertIn("(at window end)", self.point_line(out, "pushout_setup_clock_to_q", "fall"))

    def test_none_against_a_capture_fails(self):
        rise = LATCH_POINTS["rise"].replace("hold_clock_to_q_ps = 198.936",
                                            "hold_clock_to_q_missing = 1")
        status, out = self.run_main(points=dict(LATCH_POINTS, rise=rise), values="point")
        self.assertNotEqual(status, 0)
        line = self.point_line(out, "hold_clock_to_q")
        self.assertTrue(line.startswith("FAIL"), line)
        self.assertIn("second 198.936 ps, slipcq none, at hold -88.300 ps", line)
        self.assertTrue(self.passed(out, LATCH_PREFIX + "hold.rise"))

    def test_d_to_q_where_the_deck_does_not_capture_fails(self):
        rise = LATCH_POINTS["rise"].replace("runs = 95", "pushout_hold_clock_to_q_ps = 198.936\n"
                                                         "runs = 95")
        status, out = self.run_main(points=dict(LATCH_POINTS, rise=rise), values="point")
        self.assertNotEqual(status, 0)
        line = self.point_line(out, "pushout_hold_clock_to_q")
        self.assertTrue(line.startswith("FAIL"), line)
        self.assertIn("second no capture, slipcq 198.936 ps", line)

    def test_missing_or_garbled_implied_d_to_q_fails(self):
        for text, name, words in (
                (output_without("hold_clock_to_q_ps", LATCH_POINTS["rise"]), "hold_clock_to_q",
                 "hold_clock_to_q_ps not printed"),
                (output_with("pushout_hold_ok", "0", LATCH_POINTS["rise"]),
                 "pushout_hold_clock_to_q", "pushout_hold_ok is not 1"),
                (output_with("tpcq_ps", "230,4", LATCH_POINTS["rise"]), "tpcq",
                 "'tpcq_ps' has no number"),
                (output_without("pushout_setup_clock_to_q_ps", LATCH_POINTS["rise"]),
                 "pushout_setup_clock_to_q", "pushout_setup_clock_to_q_ps not printed")):
            with self.subTest(name=name, words=words):
                status, out = self.run_main(points=dict(LATCH_POINTS, rise=text), values="point")
                self.assertNotEqual(status, 0)
                line = self.point_line(out, name)
                self.assertTrue(line.startswith("FAIL"), line)
                self.assertIn(words, line)
        self.assertIn("slipcq D-to-Q pushout_setup_clock_to_q_ps not printed",
                      self.point_line(out, "pushout_setup"))
        self.assertFalse(self.passed(out, "slipcq.sg13g2_dlhq_1.latch.rise"))

    def test_flagged_point_fails(self):
        points = dict(LATCH_POINTS, rise=output_with("setup_at_window_end", "1",
                                                     LATCH_POINTS["rise"]))
        status, out = self.run_main(points=points, values="point")
        self.assertNotEqual(status, 0)
        line = self.line(out, LATCH_PREFIX + "min_dq.rise")
        self.assertTrue(line.startswith("FAIL"), line)
        self.assertIn("D-to-Q 229.924 ps (+0.000) at setup 128.989 ps", line)
        self.assertIn("slipcq reports setup_at_window_end = 1", line)
        self.assertTrue(self.passed(out, LATCH_PREFIX + "hold.rise"))

    def test_missing_point_value_fails(self):
        points = dict(LATCH_POINTS, fall=output_without("pushout_hold_ps", LATCH_POINTS["fall"]))
        status, out = self.run_main(points=points, values="point")
        self.assertNotEqual(status, 0)
        self.assertFalse(self.passed(out, "slipcq.sg13g2_dlhq_1.latch.fall"))
        self.assertIn("pushout_hold_ps not printed",
                      self.line(out, LATCH_PREFIX + "pushout_hold.fall"))
        self.assertIn("no fall value", self.line(out, LATCH_PREFIX + "pushout_hold.rise"))
        self.assertTrue(self.passed(out, LATCH_PREFIX + "hold.fall"))

    def test_point_of_the_other_edge_fails(self):
        status, out = self.run_main(points=dict(LATCH_POINTS, fall=LATCH_POINTS["rise"]),
                                    values="point")
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL slipcq.sg13g2_dlhq_1.latch.fall error: edge differ", out)
        for check in ("flat",) + tuple(ss.LATCH_CHECKS):
            self.assertFalse(self.passed(out, f"{LATCH_PREFIX}{check}.fall"), check)

    def test_missing_table_fails(self):
        notes, pushout = latch_tables()
        del notes["hold_falling"]["fall"]
        status, out = self.run_main(tables=(notes, pushout))
        self.assertNotEqual(status, 0)
        self.assertNotIn("LISTED", out)
        self.assertIn("no fall_constraint table", self.line(out, LATCH_PREFIX + "hold.fall"))
        self.assertFalse(self.passed(out, LATCH_PREFIX + "hold.rise"))
        self.assertTrue(self.passed(out, LATCH_PREFIX + "pushout_hold.fall"))

    def test_failed_flat_deck_fails_every_check_of_its_edge(self):
        latch = FakeLatch()
        capture = latch.capture
        latch.capture = lambda runner, tag, edge, *rest: (
            None if tag == "fall_flat" else capture(runner, tag, edge, *rest))
        status, out = self.run_main(latch=latch)
        self.assertNotEqual(status, 0)
        for check in ss.LATCH_CHECKS:
            self.assertIn("no capture", self.line(out, f"{LATCH_PREFIX}{check}.fall"))
            self.assertTrue(self.passed(out, f"{LATCH_PREFIX}{check}.rise"), check)

    def test_flip_flop_given_as_latch_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cases.toml"
            path.write_text(LATCH_CASE_TEXT.replace("sg13g2_dlhq_1", "sg13g2_dfrbp_1"))
            status, out = self.run_main(cases=path)
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL setup.sg13g2_dfrbp_1_latch_library error:", out)
        self.assertIn("not a latch", out)

    def test_missing_cases_file_fails(self):
        status, out = self.run_main(cases=Path("/nonexistent/latch.toml"))
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL arguments error: cannot read cases file", out)
        self.assertNotIn(LATCH_PREFIX, out)

    def test_garbled_latch_case_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cases.toml"
            path.write_text(LATCH_CASE_TEXT.replace('"library"', "library"))
            status, out = self.run_main(cases=path)
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL arguments error: cannot read cases file", out)
        self.assertNotIn(LATCH_PREFIX, out)


def main():
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    passed = result.testsRun - failed
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and result.testsRun > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
