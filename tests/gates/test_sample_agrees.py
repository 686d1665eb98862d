#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_sample_agrees.py -- tests of the sample agreement gate
# ----------------------------------------------------------------------------
import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import sample_agrees  # noqa: E402
from gate_common import run_tests  # noqa: E402

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sample_agrees"

SAMPLE_NOTES   = (CASES / "sample_notes.lib").read_text()
SAMPLE_PUSHOUT = (CASES / "sample_pushout.lib").read_text()
FULL_NOTES     = (CASES / "full_notes.lib").read_text()
FULL_PUSHOUT   = (CASES / "full_pushout.lib").read_text()

SETUP_RISE = "case_dff/D/CLK/setup_rising/rise_constraint"
HOLD_FALL  = "case_dff/D/CLK/hold_rising/fall_constraint"
CELL_RISE  = "case_dff/Q/CLK/rising_edge/cell_rise"

LEFT_OUT_KEY = f"slipcq:arc:{HOLD_FALL}/pushout"
PENDING_TEXT = ("# Open items of the test case\n"
                "slipcq:arc:case_dff/recovery  recovery_rising not characterized yet\n")

EQUAL = "16 tables, 80 values, 0 differ, 0 failed"


def edited(text, old, new):
    if text.count(old) != 1:
        raise AssertionError(f"'{old}' is not in the case text exactly once")
    return text.replace(old, new)


def table_lines(text, timing_type, table):
    """First and last line of one table group of one timing group."""
    lines = text.splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines)
                 if f"timing_type : {timing_type};" in line)
    first = next(index for index in range(start, len(lines))
                 if lines[index].strip().startswith(f"{table} ("))
    indent = lines[first][:len(lines[first]) - len(lines[first].lstrip())]
    last = next(index for index in range(first, len(lines)) if lines[index] == indent + "}\n")
    return lines, first, last


def in_table(text, timing_type, table, old, new):
    """Case text with one edit inside one table group."""
    lines, first, last = table_lines(text, timing_type, table)
    group = edited("".join(lines[first:last + 1]), old, new)
    return "".join(lines[:first]) + group + "".join(lines[last + 1:])


def without_table(text, timing_type, table):
    lines, first, last = table_lines(text, timing_type, table)
    return "".join(lines[:first] + lines[last + 1:])


def without_group(text, timing_type):
    """Case text with one timing group taken out."""
    lines = text.splitlines(keepends=True)
    marker = next(index for index, line in enumerate(lines)
                  if f"timing_type : {timing_type};" in line)
    first = max(index for index in range(marker) if lines[index].strip() == "timing () {")
    indent = lines[first][:len(lines[first]) - len(lines[first].lstrip())]
    last = next(index for index in range(marker, len(lines)) if lines[index] == indent + "}\n")
    return "".join(lines[:first] + lines[last + 1:])


def in_states(text, order=(0, 1), edit=None):
    """Case text whose setup_rising group is written once under when "Q"
    and once under when "!Q", in the order given. edit changes the group
    under when "Q"."""
    lines = text.splitlines(keepends=True)
    marker = next(index for index, line in enumerate(lines)
                  if "timing_type : setup_rising;" in line)
    first = max(index for index in range(marker) if lines[index].strip() == "timing () {")
    indent = lines[first][:len(lines[first]) - len(lines[first].lstrip())]
    last = next(index for index in range(marker, len(lines)) if lines[index] == indent + "}\n")
    group = "".join(lines[first:last + 1])
    groups = [group.replace("setup_rising;\n", f'setup_rising;\n        when : "{when}";\n')
              for when in ("Q", "!Q")]
    if edit:
        groups[0] = edited(groups[0], *edit)
    return ("".join(lines[:first]) + "".join(groups[number] for number in order)
            + "".join(lines[last + 1:]))


def without_cells(text):
    """Case text of a library that holds no cell."""
    lines = text.splitlines(keepends=True)
    return "".join(lines[:lines.index("  cell (case_dff) {\n")]) + "}\n"


def run_gate(sample=None, full=None, pending=PENDING_TEXT, swap_sample=False, swap_full=False,
             missing=()):
    """Status, output lines and error text of one gate run on case texts
    written to a scratch folder. A name in missing is not written."""
    sample = sample or (SAMPLE_NOTES, SAMPLE_PUSHOUT)
    full = full or (FULL_NOTES, FULL_PUSHOUT)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        texts = {"sample_notes.lib": sample[0], "sample_pushout.lib": sample[1],
                 "full_notes.lib": full[0], "full_pushout.lib": full[1], "pending": pending}
        for name, text in texts.items():
            if name not in missing:
                (folder / name).write_text(text)
        samples = [str(folder / "sample_notes.lib"), str(folder / "sample_pushout.lib")]
        fulls = [str(folder / "full_notes.lib"), str(folder / "full_pushout.lib")]
        if swap_sample:
            samples.reverse()
        if swap_full:
            fulls.reverse()
        out, error = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(error):
            status = sample_agrees.main(["--sample", *samples, "--full", *fulls,
                                         "--pending", str(folder / "pending")])
        return status, out.getvalue().splitlines(), error.getvalue()


class GateTest(unittest.TestCase):
    def assertLine(self, lines, start, text=""):
        self.assertTrue(any(line.startswith(start) and text in line for line in lines), lines)

    def assertStartFails(self, status, lines, error, text):
        self.assertEqual(status, 2)
        self.assertEqual(lines, ["0 tables, 0 values, 0 differ, 1 failed"])
        self.assertIn(text, error)


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
class AgreementTest(GateTest):
    def test_equal_libraries_pass(self):
        status, lines, _ = run_gate()
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], EQUAL)
        self.assertEqual(len(lines), 17)
        self.assertIn(f"PASS notes {SETUP_RISE} min_dq 4 points", lines)
        self.assertIn(f"PASS pushout {HOLD_FALL} pushout 4 points", lines)
        self.assertIn(f"PASS notes {CELL_RISE} delay 6 points", lines)
        self.assertIn(f"PASS pushout {CELL_RISE} delay 6 points", lines)

    def test_last_digit_in_sample_fails(self):
        notes = edited(SAMPLE_NOTES, '"0.1682, 0.137"', '"0.1682, 0.138"')
        status, lines, _ = run_gate(sample=(notes, SAMPLE_PUSHOUT))
        self.assertEqual(status, 1)
        self.assertIn(f"FAIL notes {SETUP_RISE} min_dq 4 points, 1 differ, first at 0.2,0.3 "
                      "sample 0.138 full 0.137", lines)
        self.assertEqual(lines[-1], "16 tables, 80 values, 1 differ, 1 failed")

    def test_last_digit_in_full_fails(self):
        notes = edited(FULL_NOTES, '"0.1682, 0.1526, 0.137"', '"0.1682, 0.1526, 0.136"')
        status, lines, _ = run_gate(full=(notes, FULL_PUSHOUT))
        self.assertEqual(status, 1)
        self.assertIn(f"FAIL notes {SETUP_RISE} min_dq 4 points, 1 differ, first at 0.2,0.3 "
                      "sample 0.137 full 0.136", lines)
        self.assertEqual(lines[-1], "16 tables, 80 values, 1 differ, 1 failed")

    def test_delay_in_either_library_fails(self):
        sample = edited(SAMPLE_PUSHOUT, '"0.2954, 0.6579, 1.0204"', '"0.2954, 0.6579, 1.0205"')
        full = edited(FULL_PUSHOUT, '"0.2954, 0.6579, 1.0204"', '"0.2954, 0.6579, 1.0203"')
        for case in ({"sample": (SAMPLE_NOTES, sample)}, {"full": (FULL_NOTES, full)}):
            with self.subTest(case=list(case)):
                status, lines, _ = run_gate(**case)
                self.assertEqual(status, 1)
                self.assertLine(lines, f"FAIL pushout {CELL_RISE} delay 6 points, 1 differ, "
                                       "first at 0.25,0.1 sample 1.020")
                self.assertIn(f"PASS notes {CELL_RISE} delay 6 points", lines)

    def test_same_number_printed_otherwise_fails(self):
        notes = edited(SAMPLE_NOTES, '"0.1682, 0.137"', '"0.1682, 0.1370"')
        status, lines, _ = run_gate(sample=(notes, SAMPLE_PUSHOUT))
        self.assertEqual(status, 1)
        self.assertLine(lines, f"FAIL notes {SETUP_RISE} min_dq", "sample 0.1370 full 0.137")

    def test_first_difference_in_row_order(self):
        first = ('"0.1214, 0.0902"', '"0.1214, 0.0903"')
        second = ('"0.1682, 0.137"', '"0.1682, 0.136"')
        for edits in ((first, second), (second, first)):
            notes = SAMPLE_NOTES
            for old, new in edits:
                notes = edited(notes, old, new)
            with self.subTest(edits=edits):
                status, lines, _ = run_gate(sample=(notes, SAMPLE_PUSHOUT))
                self.assertEqual(status, 1)
                self.assertIn(f"FAIL notes {SETUP_RISE} min_dq 4 points, 2 differ, first at "
                              "0.01,0.3 sample 0.0903 full 0.0902", lines)
                self.assertEqual(lines[-1], "16 tables, 80 values, 2 differ, 1 failed")

    def test_full_value_off_the_sample_grid_is_not_compared(self):
        notes = edited(FULL_NOTES, '"0.1448, 0.1292, 0.1136"', '"0.1448, 0.1293, 0.1136"')
        status, lines, _ = run_gate(full=(notes, FULL_PUSHOUT))
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], EQUAL)

    def test_full_cell_outside_the_sample_is_not_compared(self):
        self.assertIn("cell (case_spare)", FULL_NOTES)
        status, lines, _ = run_gate()
        self.assertFalse(any("case_spare" in line for line in lines), lines)


class StateGroupTest(GateTest):
    """A pin's state groups, each under its own when, are compared group by
    group, paired by when."""

    def test_state_groups_pass_in_both_orders(self):
        for order in ((0, 1), (1, 0)):
            with self.subTest(order=order):
                status, lines, _ = run_gate(sample=(in_states(SAMPLE_NOTES), SAMPLE_PUSHOUT),
                                            full=(in_states(FULL_NOTES, order), FULL_PUSHOUT))
                self.assertEqual(status, 0, lines)
                self.assertIn(f"PASS notes {SETUP_RISE} min_dq 8 points", lines)
                self.assertEqual(lines[-1], "16 tables, 88 values, 0 differ, 0 failed")

    def test_value_in_one_state_fails(self):
        for order in ((0, 1), (1, 0)):
            notes = in_states(SAMPLE_NOTES, order, ('"0.1682, 0.137"', '"0.1682, 0.1371"'))
            with self.subTest(order=order):
                status, lines, _ = run_gate(sample=(notes, SAMPLE_PUSHOUT),
                                            full=(in_states(FULL_NOTES), FULL_PUSHOUT))
                self.assertEqual(status, 1)
                self.assertIn(f"FAIL notes {SETUP_RISE} min_dq 8 points, 1 differ, first at "
                              '0.2,0.3 sample 0.1371 full 0.137 when "Q"', lines)
                self.assertEqual(lines[-1], "16 tables, 88 values, 1 differ, 1 failed")

    def test_other_whens_fail(self):
        status, lines, _ = run_gate(sample=(in_states(SAMPLE_NOTES), SAMPLE_PUSHOUT))
        self.assertEqual(status, 1)
        self.assertIn(f'FAIL notes {SETUP_RISE} min_dq 0 points: groups when "!Q", "Q" of the '
                      "sample are when - in the full library", lines)
        self.assertEqual(lines[-1], "16 tables, 72 values, 0 differ, 2 failed")


# ----------------------------------------------------------------------------
# Index points
# ----------------------------------------------------------------------------
class IndexTest(GateTest):
    def test_sample_point_missing_in_full_axis_fails(self):
        for old, new, text in (('index_1 ("0.01, 0.2")', 'index_1 ("0.01, 0.2001")',
                                "index_1 0.2001 of the sample is not on the full axis"),
                               ('index_2 ("0.02, 0.3")', 'index_2 ("0.019, 0.3")',
                                "index_2 0.019 of the sample is not on the full axis")):
            notes = in_table(SAMPLE_NOTES, "hold_rising", "rise_constraint", old, new)
            with self.subTest(new=new):
                status, lines, _ = run_gate(sample=(notes, SAMPLE_PUSHOUT))
                self.assertEqual(status, 1)
                self.assertLine(lines, "FAIL notes case_dff/D/CLK/hold_rising/rise_constraint "
                                       "glitch 0 points: ", text)
                self.assertEqual(lines[-1], "16 tables, 76 values, 0 differ, 1 failed")

    def test_full_axis_without_the_point_fails(self):
        full = in_table(FULL_PUSHOUT, "rising_edge", "cell_rise",
                        'index_2 ("0.001, 0.01, 0.1")', 'index_2 ("0.001, 0.01, 0.11")')
        status, lines, _ = run_gate(full=(FULL_NOTES, full))
        self.assertEqual(status, 1)
        self.assertLine(lines, f"FAIL pushout {CELL_RISE} delay 0 points: ",
                        "index_2 0.1 of the sample is not on the full axis 0.001, 0.01, 0.11")

    def test_index_is_compared_as_a_number(self):
        notes = in_table(SAMPLE_NOTES, "setup_rising", "rise_constraint",
                         'index_1 ("0.01, 0.2")', 'index_1 ("0.010, 0.20")')
        status, lines, _ = run_gate(sample=(notes, SAMPLE_PUSHOUT))
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], EQUAL)

    def test_other_variables_fail(self):
        notes = edited(SAMPLE_NOTES,
                       "variable_1 : constrained_pin_transition;\n"
                       "    variable_2 : related_pin_transition;",
                       "variable_1 : related_pin_transition;\n"
                       "    variable_2 : constrained_pin_transition;")
        status, lines, _ = run_gate(sample=(notes, SAMPLE_PUSHOUT))
        self.assertEqual(status, 1)
        self.assertLine(lines, f"FAIL notes {SETUP_RISE} min_dq 0 points: variables "
                               "related_pin_transition, constrained_pin_transition")
        self.assertEqual(lines[-1], "16 tables, 64 values, 0 differ, 4 failed")


# ----------------------------------------------------------------------------
# Missing tables and cells
# ----------------------------------------------------------------------------
class MissingTest(GateTest):
    FULL_LEFT_OUT = without_table(FULL_PUSHOUT, "hold_rising", "fall_constraint")

    def test_table_missing_in_full_fails(self):
        status, lines, _ = run_gate(full=(FULL_NOTES, self.FULL_LEFT_OUT))
        self.assertEqual(status, 1)
        self.assertLine(lines, f"FAIL pushout {HOLD_FALL} pushout 0 points: table is not in ",
                        f"{LEFT_OUT_KEY} is not pending as left out")
        self.assertEqual(lines[-1], "16 tables, 76 values, 0 differ, 1 failed")

    def test_table_missing_in_full_is_listed_with_its_pending_row(self):
        pending = PENDING_TEXT + f"{LEFT_OUT_KEY}  left out: error -7.1 ps against 5 ps\n"
        status, lines, _ = run_gate(full=(FULL_NOTES, self.FULL_LEFT_OUT), pending=pending)
        self.assertEqual(status, 0, lines)
        self.assertIn(f"LISTED pushout {HOLD_FALL} pushout: left out: error -7.1 ps "
                      "against 5 ps", lines)
        self.assertEqual(lines[-1], "16 tables, 76 values, 0 differ, 0 failed")

    def test_pending_row_of_another_arc_or_reason_fails(self):
        for row in (f"slipcq:arc:{HOLD_FALL}/glitch  left out: error -7.1 ps",
                    f"slipcq:arc:{SETUP_RISE}/pushout  left out: error -7.1 ps",
                    f"{LEFT_OUT_KEY}  not characterized yet"):
            with self.subTest(row=row):
                status, lines, _ = run_gate(full=(FULL_NOTES, self.FULL_LEFT_OUT),
                                            pending=PENDING_TEXT + row + "\n")
                self.assertEqual(status, 1)
                self.assertLine(lines, f"FAIL pushout {HOLD_FALL} pushout 0 points")

    def test_listed_table_of_the_sample_only_still_compares_the_rest(self):
        full = without_table(FULL_NOTES, "setup_rising", "rise_constraint")
        pending = PENDING_TEXT + f"slipcq:arc:{SETUP_RISE}/min_dq  left out: error 6 ps\n"
        status, lines, _ = run_gate(full=(full, FULL_PUSHOUT), pending=pending)
        self.assertEqual(status, 0, lines)
        self.assertEqual(sum(line.startswith("PASS ") for line in lines), 15)

    def test_sample_cell_missing_in_full_fails(self):
        notes = edited(FULL_NOTES, "cell (case_dff)", "cell (case_dfx)")
        pending = PENDING_TEXT + f"slipcq:arc:{SETUP_RISE}/min_dq  left out: error 6 ps\n"
        status, lines, _ = run_gate(full=(notes, FULL_PUSHOUT), pending=pending)
        self.assertEqual(status, 1)
        self.assertLine(lines, f"FAIL notes {SETUP_RISE} min_dq 0 points: cell case_dff is "
                               "not in ", "full_notes.lib")
        self.assertTrue(all(line.startswith("FAIL notes ") for line in lines[:8]), lines)
        self.assertEqual(lines[-1], "16 tables, 40 values, 0 differ, 8 failed")

    def test_zero_tables_compared_fails(self):
        status, lines, _ = run_gate(sample=(without_cells(SAMPLE_NOTES),
                                            without_cells(SAMPLE_PUSHOUT)))
        self.assertEqual(status, 1)
        self.assertEqual(lines, ["FAIL no table of the sample is compared",
                                 "0 tables, 0 values, 0 differ, 1 failed"])

    def test_all_tables_listed_fails(self):
        notes = without_cells(SAMPLE_NOTES)
        sample_pushout = without_group(without_group(SAMPLE_PUSHOUT, "setup_rising"),
                                       "rising_edge")
        sample_pushout = without_table(sample_pushout, "hold_rising", "rise_constraint")
        full = without_table(FULL_PUSHOUT, "hold_rising", "fall_constraint")
        pending = PENDING_TEXT + f"{LEFT_OUT_KEY}  left out: error -7.1 ps\n"
        status, lines, _ = run_gate(sample=(notes, sample_pushout), full=(FULL_NOTES, full),
                                    pending=pending)
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"LISTED pushout {HOLD_FALL} pushout: left out: error -7.1 ps",
                                 "FAIL no table of the sample is compared",
                                 "1 tables, 0 values, 0 differ, 1 failed"])


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
class InputTest(GateTest):
    def test_swapped_order_is_paired_by_kind(self):
        for swap in ({"swap_sample": True}, {"swap_full": True},
                     {"swap_sample": True, "swap_full": True}):
            with self.subTest(swap=swap):
                status, lines, _ = run_gate(**swap)
                self.assertEqual(status, 0, lines)
                self.assertEqual(lines[-1], EQUAL)
                self.assertEqual(lines[0], f"PASS notes {SETUP_RISE} min_dq 4 points")

    def test_two_of_one_kind_fail(self):
        status, lines, error = run_gate(sample=(SAMPLE_NOTES, SAMPLE_NOTES))
        self.assertStartFails(status, lines, error, "2 notes libraries given, one at most")
        status, lines, error = run_gate(full=(FULL_PUSHOUT, FULL_PUSHOUT))
        self.assertStartFails(status, lines, error, "2 pushout libraries given, one at most")

    def test_library_of_another_name_fails(self):
        notes = edited(FULL_NOTES, "library (agree_typ_notes)", "library (agree_nokit_notes)")
        status, lines, error = run_gate(full=(notes, FULL_PUSHOUT))
        self.assertStartFails(status, lines, error,
                              "sample library agree_typ_notes and full library "
                              "agree_nokit_notes are not the same notes library")

    def test_library_of_no_kind_fails(self):
        notes = edited(SAMPLE_NOTES, "library (agree_typ_notes)", "library (agree_typ)")
        status, lines, error = run_gate(sample=(notes, SAMPLE_PUSHOUT))
        self.assertStartFails(status, lines, error, "is neither a _notes nor a _pushout library")

    def test_missing_file_fails(self):
        for name in ("sample_notes.lib", "sample_pushout.lib", "full_notes.lib",
                     "full_pushout.lib", "pending"):
            with self.subTest(name=name):
                status, lines, error = run_gate(missing=(name,))
                self.assertStartFails(status, lines, error, f"{name}: No such file")

    def test_garbled_library_fails(self):
        cases = (
            ("values short of a row",
             edited(SAMPLE_NOTES, '"0.1214, 0.0902", \\\n            "0.1682, 0.137"',
                    '"0.1214, 0.0902"'),
             "values are not 2 by 2"),
            ("value not a number",
             edited(SAMPLE_NOTES, '"0.1682, 0.137"', '"0.1682, 0.l37"'),
             "is not a number"),
            ("group left open", SAMPLE_NOTES.rstrip()[:-1], "text ends inside a group"),
            ("table without template",
             in_table(SAMPLE_NOTES, "setup_rising", "fall_constraint",
                      "(agree_constraint_2x2)", "(agree_constraint_4x4)"),
             "names no template of the library"),
        )
        for label, notes, text in cases:
            with self.subTest(label=label):
                status, lines, error = run_gate(sample=(notes, SAMPLE_PUSHOUT))
                self.assertStartFails(status, lines, error, text)
        pushout = FULL_PUSHOUT.replace("values", "value", 1)
        status, lines, error = run_gate(full=(FULL_NOTES, pushout))
        self.assertStartFails(status, lines, error, "has no values")

    def test_garbled_pending_row_fails(self):
        status, lines, error = run_gate(pending=PENDING_TEXT + f"{LEFT_OUT_KEY}\n")
        self.assertStartFails(status, lines, error, "not 'KEY reason'")

    def test_wrong_argument_count_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaises(SystemExit) as raised:
                sample_agrees.main(["--sample", str(CASES / "sample_notes.lib"),
                                    "--full", str(CASES / "full_notes.lib"),
                                    str(CASES / "full_pushout.lib")])
        self.assertEqual(raised.exception.code, 2)


def main():
    return run_tests(sys.modules[__name__])


if __name__ == "__main__":
    sys.exit(main())
