#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_timed_paths.py -- parsing and comparison tests of the timed-path gate
# ----------------------------------------------------------------------------
import contextlib
import io
import json
import os
import subprocess
import sys
import tempfile
import unittest
from decimal import Decimal as D
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import timed_paths  # noqa: E402

ROOT    = Path(__file__).resolve().parents[2]
GARBLED = ROOT / "tests" / "cases" / "sta" / "garbled.lib"
REPORT  = ROOT / "tests" / "cases" / "sta" / "timed_path_report.txt"
KIT_LIB = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
               "sg13g2_stdcell_typ_1p20V_25C.lib")

# Cases of the recorded report
REPORT_CASES = [timed_paths.Case(D("0.25"), D("0")), timed_paths.Case(D("1.0"), D("0.05"))]

CASES_TEXT = """\
clock_slew_ns,wire_load_pf
0.25,0
1.0,0.05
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


def kit_library():
    path = kit_root() / KIT_LIB
    if not path.is_file():
        raise AssertionError(f"kit library {KIT_LIB} is not under PDK_ROOT")
    return path


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------
class BoundTest(unittest.TestCase):
    def test_just_inside_passes(self):
        for sta in ("109.99", "90.01", "110.0", "90.0"):
            with self.subTest(sta=sta):
                self.assertTrue(verdict(sta, "100.0").passed)

    def test_just_past_fails(self):
        for sta in ("110.01", "89.99"):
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

    def test_result_lines(self):
        (_, _), lines = self.report_of([figure("110.01", "100"), figure("104", "100")])
        self.assertEqual(lines[0], "FAIL arrival_rise/a 110.010 100.000 +10.01 10%")
        self.assertEqual(lines[1], "PASS arrival_rise/a 104.000 100.000 +4.00 10%")
        self.assertEqual(lines[-1], "1 passed, 1 failed")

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

    def test_failed_runs_fail_their_figures(self):
        cases = REPORT_CASES
        sta = timed_paths.parse_sta(recorded(), cases)
        runs = {(index, edge): (D("250"), D("20")) for index in range(2)
                for edge in timed_paths.EDGES}
        runs[(1, "fall")] = "path_2_fall: measure failed"
        figures = timed_paths.figures_of(cases, sta, None, runs)
        self.assertEqual(len(figures), 8)
        failed = [item.name for item in figures if item.problem]
        self.assertEqual(failed, ["arrival_fall/1ns/50fF", "slew_fall/1ns/50fF"])

        figures = timed_paths.figures_of(cases, None, "exit status 1", runs)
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

    def test_recorded_report(self):
        found = self.parsed(recorded())
        self.assertEqual(found[(0, "rise")].arrival_ps, D("263.094"))
        self.assertEqual(found[(0, "rise")].slew_ps, D("23.040"))
        self.assertEqual(found[(0, "fall")].arrival_ps, D("241.348"))
        self.assertEqual(found[(1, "rise")].arrival_ps, D("529.159"))
        self.assertEqual(found[(1, "fall")].slew_ps, D("161.529"))
        self.assertEqual(found[(1, "fall")].cap_pf, D("0.051721"))

    def test_garbled_number_fails(self):
        text = self.garbled("0.263094 ^ ff2/D", "0.26309x ^ ff2/D")
        with self.assertRaisesRegex(timed_paths.GateError, "unparsed OpenSTA line"):
            self.parsed(text)

    def test_missing_row_fails(self):
        text = self.garbled("               0.023040    0.000000    0.263094 ^ ff2/D "
                            "(sg13g2_dfrbp_1)\n", "")
        with self.assertRaises(timed_paths.GateError):
            self.parsed(text)

    def test_wrong_edge_fails(self):
        text = self.garbled("0.263094 ^ ff1/Q", "0.263094 v ff1/Q")
        with self.assertRaises(timed_paths.GateError):
            self.parsed(text)

    def test_unknown_line_fails(self):
        text = self.garbled("Path Type: max", "Path Type: max\nPath Note: odd")
        with self.assertRaisesRegex(timed_paths.GateError, "unparsed OpenSTA line"):
            self.parsed(text)

    def test_no_path_fails(self):
        start = recorded().index("Startpoint")
        end = recorded().index("=== path 0.25 0 fall")
        text = recorded()[:start] + "No paths found.\n\n" + recorded()[end:]
        with self.assertRaises(timed_paths.GateError):
            self.parsed(text)

    def test_text_ahead_of_first_marker_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "unparsed OpenSTA line"):
            self.parsed("Warning: stray\n" + recorded())

    def test_truncated_output_fails(self):
        text = recorded().replace("=== end\n", "")
        with self.assertRaisesRegex(timed_paths.GateError, "ends early"):
            self.parsed(text)

    def test_marker_for_other_case_fails(self):
        text = self.garbled("=== path 1.0 0.05 rise", "=== path 1.0 0.04 rise")
        with self.assertRaisesRegex(timed_paths.GateError, "marker"):
            self.parsed(text)

    def test_marker_out_of_order_fails(self):
        text = self.garbled("=== path 0.25 0 rise", "=== path 0.25 0 fall")
        with self.assertRaisesRegex(timed_paths.GateError, "marker"):
            self.parsed(text)

    def test_clock_slew_must_match(self):
        cases = [timed_paths.Case(D("0.25"), D("0")), timed_paths.Case(D("1.0"), D("0.05"))]
        text = self.garbled("               0.250000    0.000000    0.000000 ^ ff1/CLK",
                            "               0.240000    0.000000    0.000000 ^ ff1/CLK")
        with self.assertRaisesRegex(timed_paths.GateError, "clock slew"):
            timed_paths.parse_sta(text, cases)

    def test_lookup_load_must_match_net(self):
        text = self.garbled("   0.051720    0.215248", "   0.041720    0.215248")
        with self.assertRaisesRegex(timed_paths.GateError, "looked up"):
            self.parsed(text)

    def test_wire_load_must_match(self):
        text = self.garbled(" Wire capacitance: 0.050000001", " Wire capacitance: 0.040000001")
        with self.assertRaisesRegex(timed_paths.GateError, "wire capacitance"):
            self.parsed(text)

    def test_capture_slew_must_match_launch(self):
        text = self.garbled("               0.023040    0.000000    0.263094 ^ ff2/D",
                            "               0.025040    0.000000    0.263094 ^ ff2/D")
        with self.assertRaisesRegex(timed_paths.GateError, "slew at the capture"):
            self.parsed(text)


# ----------------------------------------------------------------------------
# ngspice measures
# ----------------------------------------------------------------------------
GOOD_MEASURES = """\
  Measurements for Transient Analysis

t_clock             =   1.407500000000e-08
t_stage             =   1.433783003196e-08
t_low               =   1.432824390262e-08
t_high              =   1.434754473925e-08
stage_start         =  6.015406e-08
stage_end           =  1.199999e+00
ff2_start           =  5.430467e-08
ff2_end             =  5.430001e-08
"""


class MeasureTest(unittest.TestCase):
    def bench(self):
        bench = timed_paths.Bench(0.25, "rise")
        self.assertAlmostEqual(bench.test_edge, 14.075, places=9)
        return bench

    def test_good_measures(self):
        found = timed_paths.parse_measures(GOOD_MEASURES)
        arrival, slew = timed_paths.spice_result(found, self.bench(), "rise")
        self.assertEqual(round(arrival, 6), D("262.830032"))
        self.assertEqual(round(slew, 6), D("19.300837"))

    def test_failed_measure_fails(self):
        text = GOOD_MEASURES.replace(
            "t_stage             =   1.433783003196e-08\n",
            "Error: measure  t_stage  when(WHEN) : out of interval\n"
            " .meas tran t_stage when v(stage)=0.6 rise=1 td=13.866667n failed!\n")
        with self.assertRaisesRegex(timed_paths.GateError, "t_stage"):
            timed_paths.parse_measures(text)

    def test_failure_line_alone_fails(self):
        text = GOOD_MEASURES + " .meas tran t_other when v(x)=1 rise=1 failed!\n"
        with self.assertRaises(timed_paths.GateError):
            timed_paths.parse_measures(text)

    def test_missing_measure_fails(self):
        text = GOOD_MEASURES.replace("t_low               =   1.432824390262e-08\n", "")
        with self.assertRaisesRegex(timed_paths.GateError, "no result for measure t_low"):
            timed_paths.parse_measures(text)

    def test_measure_twice_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "twice"):
            timed_paths.parse_measures(GOOD_MEASURES + "t_low = 1.4e-08\n")

    def test_garbled_measure_fails(self):
        text = GOOD_MEASURES.replace("1.407500000000e-08", "1.4075000O0000e-08")
        with self.assertRaisesRegex(timed_paths.GateError, "not a number"):
            timed_paths.parse_measures(text)

    def test_timestep_too_small_fails(self):
        text = GOOD_MEASURES + ("doAnalyses: TRAN:  Timestep too small; time = 1.71345e-08, "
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
            "1.407500000000e-08", "1.407510000000e-08"))
        with self.assertRaisesRegex(timed_paths.GateError, "planned"):
            timed_paths.spice_result(found, self.bench(), "rise")

    def test_edge_in_wrong_direction_fails(self):
        found = timed_paths.parse_measures(GOOD_MEASURES)
        with self.assertRaises(timed_paths.GateError):
            timed_paths.spice_result(found, timed_paths.Bench(0.25, "fall"), "fall")


# ----------------------------------------------------------------------------
# Bench and deck
# ----------------------------------------------------------------------------
class BenchTest(unittest.TestCase):
    def test_timeline(self):
        for slew in (0.25, 1.0):
            for edge in timed_paths.EDGES:
                with self.subTest(slew=slew, edge=edge):
                    bench = timed_paths.Bench(slew, edge)
                    for points in (bench.clock, bench.data):
                        times = [time for time, _ in points]
                        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))
                    rises = [time for (time, value), (_, before)
                             in zip(bench.clock[1:], bench.clock) if value > before]
                    self.assertEqual(len(rises), timed_paths.PREP_EDGES + 1)
                    self.assertEqual(bench.test_rise, len(rises))
                    self.assertAlmostEqual(bench.test_edge - bench.test_start,
                                           slew / 0.6 / 2, places=9)

                    # Launch data settles 2 ns ahead of the test ramp
                    self.assertGreaterEqual(bench.test_start - bench.data[-1][0], 2.0)
                    self.assertEqual(bench.data[0][1], timed_paths.old_level(edge))
                    self.assertEqual(bench.data[-1][1], timed_paths.new_level(edge))

    def test_stop_is_off_the_step_grid(self):
        bench = timed_paths.Bench(0.25, "rise")
        steps = bench.stop / timed_paths.STEP_NS
        self.assertGreater(bench.stop, bench.end)
        self.assertAlmostEqual(steps - int(steps), 0.5, places=6)

    def test_deck_fills_template(self):
        template = timed_paths.TEMPLATE.read_text()
        text, bench = timed_paths.deck(template, "kit", timed_paths.Case(D("1.0"), D("0.05")),
                                       "fall")
        self.assertNotIn("{", text)
        self.assertIn("cwire stage 0 50f", text)
        self.assertIn("fall=1 td=", text)
        self.assertIn("set num_threads=1", text)
        text, _ = timed_paths.deck(template, "kit", timed_paths.Case(D("0.25"), D("0")), "rise")
        self.assertNotIn("cwire", text)

    def test_broken_template_fails(self):
        with self.assertRaisesRegex(timed_paths.GateError, "placeholder"):
            timed_paths.deck("{unknown}", "kit", timed_paths.Case(D("1.0"), D("0")), "rise")

    def test_port_order_is_checked(self):
        good = ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n"
        timed_paths.check_subcircuit(good)
        with self.assertRaisesRegex(timed_paths.GateError, "ports"):
            timed_paths.check_subcircuit(".subckt sg13g2_dfrbp_1 Q_N Q CLK D RESET_B VDD VSS\n")
        with self.assertRaisesRegex(timed_paths.GateError, "no subcircuit"):
            timed_paths.check_subcircuit(".subckt sg13g2_dfrbp_2 Q Q_N CLK D RESET_B VDD VSS\n")


class CaseFileTest(unittest.TestCase):
    def test_good_file(self):
        cases = timed_paths.parse_cases(CASES_TEXT)
        self.assertEqual([(case.slew, case.load) for case in cases],
                         [(D("0.25"), D("0")), (D("1.0"), D("0.05"))])
        self.assertEqual(cases[1].label(), "1ns/50fF")

    def test_committed_file(self):
        self.assertEqual(len(timed_paths.parse_cases(timed_paths.CASES.read_text())), 4)

    def test_bad_files_fail(self):
        for text in ("", "slew,load\n0.25,0\n", CASES_TEXT + "0.5\n", CASES_TEXT + "0.5,-0.01\n",
                     CASES_TEXT + "0,0.01\n", CASES_TEXT + "0.25,0\n", CASES_TEXT + "0.5,x\n",
                     "clock_slew_ns,wire_load_pf\n"):
            with self.subTest(text=text):
                with self.assertRaises(timed_paths.GateError):
                    timed_paths.parse_cases(text)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(timed_paths.GateError, "cannot read"):
                timed_paths.read_text(Path(folder) / "absent.csv", "cases")


# ----------------------------------------------------------------------------
# OpenSTA script
# ----------------------------------------------------------------------------
class StaScriptTest(unittest.TestCase):
    def run_script(self, liberty):
        env = {key: value for key, value in os.environ.items() if not key.startswith("STA_")}
        env.update(STA_LIBERTY=str(liberty), STA_CELL="sg13g2_dfrbp_1", STA_CLOCK_PIN="CLK",
                   STA_DATA_PIN="D", STA_OUTPUT_PIN="Q", STA_TIE_HIGH="RESET_B",
                   STA_POINTS="0.25,0")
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
        done = self.run_script(kit_library())
        self.assertEqual(done.returncode, 0, done.stderr)
        found = timed_paths.parse_sta(done.stdout, [timed_paths.Case(D("0.25"), D("0"))])
        self.assertGreater(found[(0, "rise")].arrival_ps, 0)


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
    """Runs the gate on the kit library with ngspice replaced by a script
    that answers OpenSTA's own values divided by a set scale."""

    SCALE = D("1.05")

    @classmethod
    def setUpClass(cls):
        cls.liberty = kit_library()
        cls.cases = timed_paths.parse_cases(timed_paths.CASES.read_text())
        with tempfile.TemporaryDirectory() as folder:
            cls.sta = timed_paths.run_sta("sta", cls.liberty, cls.cases, Path(folder))

    def answers(self):
        found = {}
        for index, case in enumerate(self.cases):
            for edge in timed_paths.EDGES:
                bench = timed_paths.Bench(float(case.slew), edge)
                path = self.sta[(index, edge)]
                clock = D(f"{bench.test_edge:.9f}") * D("1e-9")
                arrival = path.arrival_ps / self.SCALE * D("1e-12")
                slew = path.slew_ps / self.SCALE * D("1e-12")
                first, second = ("t_low", "t_high") if edge == "rise" else ("t_high", "t_low")
                old, new = timed_paths.old_level(edge), timed_paths.new_level(edge)
                values = {
                    "t_clock": clock,
                    "t_stage": clock + arrival,
                    first: clock + arrival - slew / 2,
                    second: clock + arrival + slew / 2,
                    "stage_start": old, "stage_end": new,
                    "ff2_start": old, "ff2_end": old,
                }
                text = "".join(f"{name} = {values[name]:.6e}\n"
                               for name in timed_paths.MEASURES)
                found[f"path_{index + 1}_{edge}.sp"] = {"stdout": text, "status": 0}
        return found

    def run_gate(self, answers, liberty=None, ngspice=None):
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "ngspice"
            fake.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
            fake.chmod(0o755)
            (Path(folder) / "answers.json").write_text(json.dumps(answers))
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                status = timed_paths.main(["--liberty", str(liberty or self.liberty),
                                           "--work", str(Path(folder) / "work"),
                                           "--ngspice", str(ngspice or fake),
                                           "--pdk-root", str(kit_root()), "--jobs", "2"])
            return status, out.getvalue().splitlines()

    def test_values_inside_bound_pass(self):
        status, lines = self.run_gate(self.answers())
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "16 passed, 0 failed")
        self.assertTrue(any(line.startswith("worst arrival +5.00 %") for line in lines))

    def test_failed_measure_fails_gate(self):
        answers = self.answers()
        answer = answers["path_3_rise.sp"]
        answer["stdout"] = "\n".join(
            " .meas tran t_stage when v(stage)=0.6 rise=1 td=18.866667n failed!"
            if line.startswith("t_stage") else line
            for line in answer["stdout"].splitlines())
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "14 passed, 2 failed")
        self.assertTrue(any(line.startswith("FAIL arrival_rise/1ns/0fF ")
                            and " - - 10% (ngspice: path_3_rise: " in line
                            and line.endswith("failed!)") for line in lines), lines)

    def test_ngspice_exit_status_fails_gate(self):
        answers = self.answers()
        answers["path_1_fall.sp"]["status"] = 1
        status, lines = self.run_gate(answers)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "14 passed, 2 failed")

    def test_garbled_library_fails_gate(self):
        status, lines = self.run_gate(self.answers(), liberty=GARBLED)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 16 failed")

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


def main():
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors) + len(result.skipped)
    passed = result.testsRun - failed
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
