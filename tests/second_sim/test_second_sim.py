#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_second_sim.py -- parsing and comparison tests of the driver
# ----------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import second_sim as ss  # noqa: E402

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

POINT_OUTPUT = """\
data_slew_ns = 0.0186
clock_slew_ns = 2.5074
edge = {edge}
tccq_ps = 584.176
boundary_ps = -40.708
boundary_ok = 1
boundary_at_window_end = 0
boundary_runs = 18
setup_ps = -25.892
setup_ok = 1
setup_at_window_end = 0
setup_runs = 24
tpcq_ps = 604.236
hold_ps = 48.120
hold_ok = 1
hold_at_window_end = 0
hold_runs = 36
hold_clock_to_q_ps = 512.300
runs = 90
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
        late = ss.pulse_deck("pdk", "rise", 0.0186, 2.5074, 0.048, 0.584, "p.wave")[1]
        early = ss.pulse_deck("pdk", "rise", 0.0186, 2.5074, -0.2, 0.584, "p.wave")[1]
        self.assertAlmostEqual(late.data_edges[0], late.test_edge - 1.0 - ramp)
        self.assertAlmostEqual(early.data_edges[0], early.test_edge - 0.2 - 1.0 - ramp)
        self.assertAlmostEqual(early.data_edges[1], early.test_edge - 0.2)
        self.assertEqual([v for _, v in early.data], [1.2, 1.2, 0.0, 0.0, 1.2])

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

    def test_missing_ngspice_exits_non_zero(self):
        status, out = self.run_main(GOOD_VALUES, ["--ngspice", "no-such-ngspice"])
        self.assertNotEqual(status, 0)
        self.assertIn("FAIL setup", out)


class SlipcqTest(unittest.TestCase):
    """A stand-in binary prints fixed outputs, and ngspice is absent, so only
    the Slipcq runs and the values files are checked."""

    def fake(self, folder, point=POINT_OUTPUT, cap=CAP_OUTPUT, status=0, edge=None):
        script = Path(folder) / "fake_slipcq"
        script.write_text(
            f"#!{sys.executable}\n"
            "import sys\n"
            f"point, cap, status, edge = {point!r}, {cap!r}, {status!r}, {edge!r}\n"
            "args = sys.argv[1:]\n"
            "if args[0] == 'point':\n"
            "    print(point.format(edge=edge or args[args.index('--edge') + 1]), end='')\n"
            "else:\n"
            "    print(cap, end='')\n"
            "if status:\n"
            "    print('error: hold: no bracket', file=sys.stderr)\n"
            "sys.exit(status)\n")
        script.chmod(0o755)
        return str(script)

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
            self.assertIn("FAIL slipcq.capacitance", out)
            self.assertIn("FAIL values", out)

    def test_garbled_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            point = POINT_OUTPUT.replace("tpcq_ps = 604.236", "tpcq_ps = 604.2.36")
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


def main():
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    passed = result.testsRun - failed
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and result.testsRun > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
