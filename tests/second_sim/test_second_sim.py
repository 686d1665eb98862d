#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_second_sim.py -- parsing and comparison tests of the driver
# ----------------------------------------------------------------------------
import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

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

    def test_glitch_below_threshold_at_hold_passes(self):
        self.assertTrue(ss.compare_glitch("g", 0.0599, 0.06, 41.1).passed)

    def test_glitch_at_threshold_at_hold_fails(self):
        self.assertFalse(ss.compare_glitch("g", 0.06, 1.2, 41.1).passed)

    def test_glitch_undisturbed_before_hold_fails(self):
        self.assertFalse(ss.compare_glitch("g", 0.001, 0.0599, 41.1).passed)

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
        self.assertAlmostEqual(ss.stop_time(5.0), 5.005)
        self.assertAlmostEqual(ss.stop_time(5.003), 5.015)
        self.assertAlmostEqual(ss.stop_time(5.01), 5.015)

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


def main():
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    passed = result.testsRun - failed
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and result.testsRun > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
