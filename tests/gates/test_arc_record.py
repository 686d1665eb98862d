#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_arc_record.py -- tests of the per-arc record and its check
# ----------------------------------------------------------------------------
import argparse
import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest
from decimal import Decimal as D
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import arc_record  # noqa: E402
from gate_common import run_tests  # noqa: E402
import unseen      # noqa: E402

ROOT    = Path(__file__).resolve().parents[2]
CASES   = ROOT / "tests" / "cases" / "arc_record"
NOTES   = CASES / "case_notes.lib"
PUSHOUT = CASES / "case_pushout.lib"
CLEAR   = CASES / "clear_rise_only_notes.lib"
CELLS   = CASES / "cells"
CASE_CORNER = CASES / "corner.toml"
GARBLED = ROOT / "tests" / "cases" / "sta" / "garbled.lib"

SCAN_NOTES   = CASES / "case_scan_notes.lib"
SCAN_PUSHOUT = CASES / "case_scan_pushout.lib"

WHEN_NOTES   = CASES / "case_scan_when_notes.lib"
WHEN_PUSHOUT = CASES / "case_scan_when_pushout.lib"

COMMITTED_NOTES  = ROOT / "lib" / "typ" / "slipcq_sg13g2_typ_1p20V_25C_notes.lib"
COMMITTED_RECORD = ROOT / "lib" / "typ" / "arc_record.tsv"

LATCH_NOTES   = CASES / "case_latch_notes.lib"
LATCH_PUSHOUT = CASES / "case_latch_pushout.lib"

SETUP_RISE = "case_dff/D/CLK/setup_rising/rise_constraint"
HOLD_FALL  = "case_dff/D/CLK/hold_rising/fall_constraint"
CELL_RISE  = "case_dff/Q/CLK/rising_edge/cell_rise"

SCE_SETUP_RISE = "case_sdff/SCE/CLK/setup_rising/rise_constraint"
SCE_HOLD_FALL  = "case_sdff/SCE/CLK/hold_rising/fall_constraint"
RESET_Q        = "case_sdff/Q/RESET_B/clear"
RESET_Q_N      = "case_sdff/Q_N/RESET_B/preset"
SET_Q          = "case_sdff/Q/SET_B/preset"
SET_Q_N        = "case_sdff/Q_N/SET_B/clear"

LATCH_SETUP_RISE = "case_latch/D/GATE/setup_falling/rise_constraint"
LATCH_HOLD_FALL  = "case_latch/D/GATE/hold_falling/fall_constraint"
THROUGH          = "case_latch/Q/D/combinational"
ENABLE           = "case_latch/Q/GATE/rising_edge"

# The RESET_B groups of the scan case, as written
RESET_Q_GROUP   = ('related_pin : "RESET_B";\n        timing_type : clear;\n'
                   '        timing_sense : positive_unate;')
RESET_Q_N_GROUP = ('related_pin : "RESET_B";\n        timing_type : preset;\n'
                   '        timing_sense : negative_unate;')


def edited(text, old, new):
    if text.count(old) != 1:
        raise AssertionError(f"'{old}' is not in the case text exactly once")
    return text.replace(old, new)


def without_table(text, timing_type, table):
    """Case text with one table group of one timing group taken out."""
    lines = text.splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines)
                 if f"timing_type : {timing_type};" in line)
    first = next(index for index in range(start, len(lines))
                 if lines[index].strip().startswith(f"{table} ("))
    indent = lines[first][:len(lines[first]) - len(lines[first].lstrip())]
    last = next(index for index in range(first, len(lines)) if lines[index] == indent + "}\n")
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


def state_groups_reversed(text):
    """Case text with the timing groups of SCE in the reverse order."""
    lines = text.splitlines(keepends=True)
    start = lines.index("    pin (SCE) {\n")
    end = lines.index("    }\n", start)
    firsts = [index for index in range(start, end) if lines[index] == "      timing () {\n"]
    groups = ["".join(lines[first:lines.index("      }\n", first) + 1]) for first in firsts]
    last = lines.index("      }\n", firsts[-1]) + 1
    return "".join(lines[:firsts[0]]) + "".join(reversed(groups)) + "".join(lines[last:])


def in_state_group(text, timing_type, when, old, new):
    """Case text with an edit of every table in the SCE group of one
    timing type under one when."""
    marker = text.index(f"timing_type : {timing_type};\n        when : \"{when}\";")
    end = text.index("\n      }\n", marker)
    if old not in text[marker:end]:
        raise AssertionError(f"'{old}' is not in the group when {when}")
    return text[:marker] + text[marker:end].replace(old, new) + text[end:]


def passing_rows(libraries, errors=None):
    """One passing row per written arc, with the worst error given per arc
    (1 ps or 1 % by default)."""
    errors = errors or {}
    rows = []
    for (arc, criterion), tables in sorted(arc_record.written_arcs(libraries).items()):
        table = tables[0]
        rows.append(arc_record.Row(
            arc, criterion, errors.get((arc, criterion), "+1.000"),
            arc_record.unit_of(criterion), "5.000", "pass",
            arc_record.points_text(arc_record.unseen_points(*table.axes())), table.hash, "-"))
    return rows


def read_written(reader, name, text):
    """reader's result on text written to a scratch file"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / name
        path.write_text(text)
        return reader(path)


def libraries_of(*paths):
    return arc_record.read_libraries([str(path) for path in paths])


# ----------------------------------------------------------------------------
# Points between grid points
# ----------------------------------------------------------------------------
class UnseenPointTest(unittest.TestCase):
    def test_intervals_that_all_differ(self):
        axis_1 = [D("0.01"), D("0.04"), D("0.2"), D("1.0")]
        axis_2 = [D("0.02"), D("0.05"), D("0.3"), D("0.31")]
        self.assertEqual(arc_record.unseen_points(axis_1, axis_2),
                         [(D("0.025"), D("0.02")),
                          (D("0.01"), D("0.035")),
                          (D("0.6"), D("0.305"))])

    def test_first_and_last_interval_are_told_apart(self):
        axis = [D("1"), D("2"), D("4"), D("8"), D("16")]
        first, second, last = arc_record.unseen_points(axis, axis)
        self.assertEqual(first, (D("1.5"), D("1")))
        self.assertEqual(second, (D("1"), D("1.5")))
        self.assertEqual(last, (D("12"), D("12")))

    def test_refined_grid(self):
        axis = [D(text) for text in
                "0.0186 0.0739 0.1293 0.1846 0.3505 0.51636 1.263 2.5074".split()]
        points = arc_record.unseen_points(axis, axis)
        self.assertEqual(points[0], (D("0.04625"), D("0.0186")))
        self.assertEqual(points[1], (D("0.0186"), D("0.04625")))
        self.assertEqual(points[2], (D("1.8852"), D("1.8852")))

    def test_two_point_axes_share_their_interval(self):
        axis = [D("0.0186"), D("2.5074")]
        self.assertEqual(arc_record.unseen_points(axis, axis),
                         [(D("1.263"), D("0.0186")), (D("0.0186"), D("1.263")),
                          (D("1.263"), D("1.263"))])

    def test_short_or_unordered_axis_fails(self):
        good = [D("0.1"), D("0.2")]
        for axis in ([D("0.1")], [], [D("0.2"), D("0.1")], [D("0.1"), D("0.1")]):
            with self.subTest(axis=axis), self.assertRaises(arc_record.GateError):
                arc_record.unseen_points(axis, good)
            with self.subTest(axis=axis), self.assertRaises(arc_record.GateError):
                arc_record.unseen_points(good, axis)

    def test_points_follow_template_variables(self):
        table = arc_record.Table(None, "c", "D", "CLK", "setup_rising", "rise_constraint", 1)
        table.variables = ("related_pin_transition", "constrained_pin_transition")
        self.assertEqual(arc_record.mapped(table, (D("0.3"), D("0.1"))), (D("0.1"), D("0.3")))
        table.variables = ("constrained_pin_transition", "related_pin_transition")
        self.assertEqual(arc_record.mapped(table, (D("0.3"), D("0.1"))), (D("0.3"), D("0.1")))
        delay = arc_record.Table(None, "c", "Q", "CLK", "rising_edge", "cell_rise", 1)
        delay.variables = ("total_output_net_capacitance", "input_net_transition")
        self.assertEqual(arc_record.mapped(delay, (D("0.01"), D("0.2"))), (D("0.2"), D("0.01")))

    def test_coarser_axis_gains_the_refined_indices_it_leaves_out(self):
        reference = [D(text) for text in
                     "0.0186 0.0739 0.1293 0.1846 0.3505 0.51636 1.263 1.8852 2.5074".split()]
        scan = [D(text) for text in "0.0186 0.0739 0.1846 0.51636 1.263 2.5074".split()]
        self.assertEqual(arc_record.omitted_points(scan, scan, reference),
                         [(D("0.1293"), D("0.1293")), (D("0.3505"), D("0.3505")),
                          (D("1.8852"), D("1.8852"))])
        self.assertEqual(arc_record.omitted_points(reference, reference, reference), [])

        # An index outside either axis' range, or on one of them, is no point
        short = [D("0.0186"), D("0.1846"), D("0.51636")]
        self.assertEqual(arc_record.omitted_points(short, scan, reference),
                         [(D("0.1293"), D("0.1293")), (D("0.3505"), D("0.3505"))])
        self.assertEqual(arc_record.omitted_points(scan, reference, reference), [])

    def test_reference_axis_of_the_corner(self):
        axis = arc_record.reference_axis(arc_record.ROOT / "corners" / "typ.toml")
        self.assertEqual(axis[0], D("0.0186"))
        self.assertIn(D("0.3505"), axis)
        with tempfile.TemporaryDirectory() as folder:
            for name, text in (("garbled.toml", "[grid.refined\n"), ("none.toml", "[grid.sample]\nconstraint = [1]\n"),
                               ("words.toml", "[grid.refined]\nconstraint = ['a', 'b']\n"),
                               ("down.toml", "[grid.refined]\nconstraint = [0.2, 0.1]\n")):
                path = Path(folder) / name
                path.write_text(text)
                with self.subTest(name=name), self.assertRaises(arc_record.GateError):
                    arc_record.reference_axis(path)
            with self.assertRaises(arc_record.GateError):
                arc_record.reference_axis(Path(folder) / "absent.toml")


class ExtraPointTest(unittest.TestCase):
    AXES = [[D("0.01"), D("0.06"), D("0.4")], [D("0.02"), D("0.08"), D("0.5")]]

    def read(self, text):
        return read_written(arc_record.read_extra_points, "points.tsv", text)

    def test_rows_and_comments(self):
        extra = self.read("# arc pattern  points\n\ncase_sdff/SCE/CLK/*/*  0.3,0.07;0.05,0.03  # off diagonal\n")
        self.assertEqual([(pattern, points) for pattern, points, _ in extra],
                         [("case_sdff/SCE/CLK/*/*", [(D("0.3"), D("0.07")), (D("0.05"), D("0.03"))])])

    def test_garbled_or_missing_file_fails(self):
        for text in ("case_sdff/SCE/CLK/*/*\n", "case_sdff/SCE/CLK/*/* 0.3,0.07 more\n",
                     "case_sdff/SCE/* 0.3,0.07\n", "case_sdff/SCE/CLK/*/* 0.3\n",
                     "case_sdff/SCE/CLK/*/* 0.3,x\n", "case_sdff/SCE/CLK/*/* 0.3,0\n",
                     "case_sdff/SCE/CLK/*/* 0.3,0.07;0.30,0.070\n", "# comment only\n", ""):
            with self.subTest(text=text), self.assertRaises(arc_record.GateError):
                self.read(text)
        with self.assertRaises(arc_record.GateError):
            arc_record.read_extra_points(Path("/nonexistent/points.tsv"))

    def test_points_must_fall_between_grid_points(self):
        arc = "case_sdff/SCE/CLK/setup_rising/rise_constraint"
        inside = self.read("case_sdff/SCE/CLK/*/* 0.399,0.021\n")
        self.assertEqual(arc_record.extra_points_of(arc, self.AXES, inside), [(D("0.399"), D("0.021"))])
        for text in ("case_sdff/SCE/CLK/*/* 0.41,0.07\n", "case_sdff/SCE/CLK/*/* 0.3,0.019\n",
                     "case_sdff/SCE/CLK/*/* 0.06,0.07\n", "case_sdff/SCE/CLK/*/* 0.3,0.08\n"):
            with self.subTest(text=text), self.assertRaises(arc_record.GateError):
                arc_record.extra_points_of(arc, self.AXES, self.read(text))

    def test_points_of_matching_patterns_once(self):
        extra = self.read("case_sdff/SCE/CLK/*/* 0.3,0.07\ncase_sdff/*/CLK/setup_rising/* 0.3,0.07;0.05,0.03\n")
        self.assertEqual(arc_record.extra_points_of("case_sdff/SCE/CLK/setup_rising/rise_constraint",
                                                    self.AXES, extra),
                         [(D("0.3"), D("0.07")), (D("0.05"), D("0.03"))])
        self.assertEqual(arc_record.extra_points_of("case_sdff/SCE/CLK/hold_rising/rise_constraint",
                                                    self.AXES, extra), [(D("0.3"), D("0.07"))])
        self.assertEqual(arc_record.extra_points_of("case_sdff/D/CLK/hold_rising/rise_constraint",
                                                    self.AXES, extra), [])

    def test_plan_adds_the_points_to_matching_arcs_only(self):
        libraries = libraries_of(SCAN_NOTES, SCAN_PUSHOUT)
        arcs = arc_record.written_arcs(libraries)
        cells = {"case_sdff": unseen.read_cell("case_sdff", CELLS)}
        extra = self.read("case_sdff/SCE/CLK/setup_rising/* 0.3,0.07\n")
        _, jobs = arc_record.plan_rows(arcs, cells, (), extra)
        by_arc = {job.first.arc: job.points for job in jobs}
        self.assertEqual(by_arc[SCE_SETUP_RISE][-1], (D("0.3"), D("0.07")))
        self.assertEqual(len(by_arc[SCE_SETUP_RISE]), 4)
        self.assertEqual(len(by_arc["case_sdff/SCE/CLK/hold_rising/rise_constraint"]), 3)

    def test_record_of_no_matching_arc_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
                status = arc_record.main(["record", "--slipcq", "/bin/true", "--liberty", str(NOTES),
                                          str(PUSHOUT), "--work", folder, "--out", f"{folder}/r.tsv",
                                          "--arc", "case_dff/SCE/*"])
            self.assertEqual(status, 2)
            self.assertFalse(Path(folder, "r.tsv").exists())

    def test_pattern_of_a_held_cell_must_name_an_arc(self):
        extra = self.read("case_sdff/SCE/CLK/recovery_rising/* 0.3,0.07\nnokit_cell/*/*/*/* 0.3,0.07\n")
        problems = arc_record.unmatched_patterns({SCE_SETUP_RISE, RESET_Q + "/cell_fall"}, extra)
        self.assertEqual(len(problems), 1)
        self.assertIn("recovery_rising", problems[0])


# ----------------------------------------------------------------------------
# Liberty reading and hashes
# ----------------------------------------------------------------------------
class LibertyTest(unittest.TestCase):
    def test_case_libraries(self):
        notes, pushout = libraries_of(NOTES, PUSHOUT)
        self.assertEqual((notes.kind, pushout.kind), ("notes", "pushout"))
        self.assertEqual(len(notes.tables), 8)
        criteria = {(table.arc, table.criterion) for table in notes.tables + pushout.tables}
        self.assertIn((SETUP_RISE, "min_dq"), criteria)
        self.assertIn((SETUP_RISE, "pushout"), criteria)
        self.assertIn((HOLD_FALL, "glitch"), criteria)
        self.assertIn((HOLD_FALL, "pushout"), criteria)
        self.assertIn((CELL_RISE, "delay"), criteria)
        arcs = arc_record.written_arcs([notes, pushout])
        self.assertEqual(len(arcs), 12)
        self.assertEqual(len(arcs[(CELL_RISE, "delay")]), 2)
        self.assertEqual(len(arcs[(SETUP_RISE, "min_dq")]), 1)

    def test_written_numbers_are_kept(self):
        notes, = libraries_of(NOTES)
        table = next(table for table in notes.tables if table.arc == SETUP_RISE)
        self.assertEqual(table.index, [["0.01", "0.04", "0.2"], ["0.02", "0.05", "0.3"]])
        self.assertEqual(table.values[1], ["0.13", "0.12", "0.1"])
        self.assertEqual(table.template, "case_constraint_3x3")

    def test_hash_covers_each_part(self):
        index = [["0.01", "0.04"], ["0.02", "0.05"]]
        values = [["0.1", "0.2"], ["0.3", "0.4"]]
        base = arc_record.group_hash("min_dq", "t", index, values)
        self.assertRegex(base, "^[0-9a-f]{16}$")
        changed = [
            arc_record.group_hash("pushout", "t", index, values),
            arc_record.group_hash("min_dq", "u", index, values),
            arc_record.group_hash("min_dq", "t", [["0.01", "0.05"], index[1]], values),
            arc_record.group_hash("min_dq", "t", [index[0], ["0.02", "0.06"]], values),
            arc_record.group_hash("min_dq", "t", index, [["0.1", "0.2"], ["0.3", "0.41"]]),
            arc_record.group_hash("min_dq", "t", index, [["0.10", "0.2"], ["0.3", "0.4"]]),
            arc_record.group_hash("min_dq", "t", [index[1], index[0]], values),
        ]
        for other in changed:
            self.assertNotEqual(other, base)

    def test_layout_does_not_change_hash(self):
        text = NOTES.read_text()
        relaid = text.replace("          values ( \\\n            ", "values (").replace(
            ", ", ",")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case_notes.lib"
            path.write_text(relaid)
            first, = libraries_of(NOTES)
            second, = libraries_of(path)
        self.assertEqual([table.hash for table in first.tables],
                         [table.hash for table in second.tables])

    def test_index_from_template(self):
        text = edited(NOTES.read_text(),
                      '        cell_rise (case_delay_3x3) {\n'
                      '          index_1 ("0.01, 0.05, 0.25");\n'
                      '          index_2 ("0.001, 0.01, 0.1");\n',
                      '        cell_rise (case_delay_3x3) {\n')
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case_notes.lib"
            path.write_text(text)
            library, = libraries_of(path)
        table = next(table for table in library.tables if table.arc == CELL_RISE)
        self.assertEqual(table.index, [["0.01", "0.05", "0.25"], ["0.001", "0.01", "0.1"]])

    def read_text_as_library(self, text, name="case_notes.lib"):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / name
            path.write_text(text)
            return arc_record.read_library(str(path))

    def test_bad_libraries_fail(self):
        text = NOTES.read_text()
        cases = {
            "suffix": edited(text, "library (arc_case_typ_notes)", "library (arc_case_typ)"),
            "shape": edited(text, '"0.13, 0.12, 0.1"', '"0.13, 0.12"'),
            "value": edited(text, '"0.13, 0.12, 0.1"', '"0.13, fast, 0.1"'),
            "template": text.replace("rise_constraint (case_constraint_3x3)",
                                     "rise_constraint (nokit_3x3)", 1),
            "twice": edited(text, "timing_type : hold_rising;", "timing_type : setup_rising;"),
            "related": edited(text,
                              '        related_pin : "CLK";\n        timing_type : rising_edge;',
                              "        timing_type : rising_edge;"),
            "unclosed": text.rstrip()[:-1],
            "trailing": text + "}\n",
            "recovery": edited(text, "timing_type : hold_rising;",
                               "timing_type : recovery_rising;"),
            "no table": edited(text, "      nextstate_type : clear;\n",
                               "      nextstate_type : clear;\n      timing () {\n"
                               "        related_pin : \"CLK\";\n      }\n"),
            "bus": edited(text, "    area : 40;\n", "    area : 40;\n    bus (A) {\n    }\n"),
        }
        for what, case in cases.items():
            with self.subTest(what=what), self.assertRaises(arc_record.GateError):
                self.read_text_as_library(case)

    def test_unreadable_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(arc_record.GateError, "cannot read library"):
                arc_record.read_library(str(Path(folder) / "absent_notes.lib"))
        with self.assertRaises(arc_record.GateError):
            arc_record.read_library(str(GARBLED))

    def test_two_libraries_of_one_kind_fail(self):
        with self.assertRaisesRegex(arc_record.GateError, "2 notes libraries"):
            libraries_of(NOTES, CLEAR)

    def test_scan_case_arcs(self):
        notes, pushout = libraries_of(SCAN_NOTES, SCAN_PUSHOUT)
        self.assertEqual(len(notes.tables), 28)
        arcs = arc_record.written_arcs([notes, pushout])
        self.assertEqual(len(arcs), 40)
        for arc, table in ((RESET_Q, "cell_fall"), (RESET_Q_N, "cell_rise"),
                           (SET_Q, "rise_transition"), (SET_Q_N, "fall_transition")):
            self.assertEqual(len(arcs[(f"{arc}/{table}", "delay")]), 2)
        self.assertEqual(notes.asserting, {("case_sdff", "RESET_B"): "fall",
                                           ("case_sdff", "SET_B"): "fall"})

    def test_latch_case_arcs(self):
        notes, pushout = libraries_of(LATCH_NOTES, LATCH_PUSHOUT)
        self.assertEqual(len(notes.tables), 12)
        arcs = arc_record.written_arcs([notes, pushout])
        self.assertEqual(len(arcs), 16)
        for key in ((LATCH_SETUP_RISE, "min_dq"), (LATCH_SETUP_RISE, "pushout"),
                    (LATCH_HOLD_FALL, "glitch"), (LATCH_HOLD_FALL, "pushout")):
            self.assertEqual(len(arcs[key]), 1)
        for table in unseen.DELAY_QUANTITIES:
            self.assertEqual(len(arcs[(f"{THROUGH}/{table}", "delay")]), 2)
            self.assertEqual(len(arcs[(f"{ENABLE}/{table}", "delay")]), 2)
        self.assertEqual(notes.asserting, {})

    def test_own_constraint_index_gives_the_points(self):
        notes, = libraries_of(SCAN_NOTES)
        table = next(table for table in notes.tables if table.arc == SCE_SETUP_RISE)
        self.assertEqual(table.index, [["0.01", "0.06", "0.4"], ["0.02", "0.08", "0.5"]])
        self.assertEqual(arc_record.unseen_points(*table.axes()),
                         [(D("0.035"), D("0.02")), (D("0.01"), D("0.05")),
                          (D("0.23"), D("0.29"))])

    def test_asserting_edges(self):
        cases = {'"!RESET_B"': "fall", "\"RESET_B'\"": "fall", '"RESET_B"': "rise",
                 '"(!RESET_B)"': "fall", '" ! RESET_B "': "fall"}
        text = SCAN_NOTES.read_text()
        for expression, edge in cases.items():
            case = edited(text, 'clear : "!RESET_B";', f"clear : {expression};")
            with self.subTest(expression=expression):
                library = self.read_text_as_library(case, "case_scan_notes.lib")
                self.assertEqual(library.asserting[("case_sdff", "RESET_B")], edge)
        for expression in ('"!RESET_B & !SET_B"', '"!RESET_B + D"'):
            case = edited(text, 'clear : "!RESET_B";', f"clear : {expression};")
            with self.subTest(expression=expression):
                library = self.read_text_as_library(case, "case_scan_notes.lib")
                self.assertNotIn(("case_sdff", "RESET_B"), library.asserting)


class StateGroupTest(unittest.TestCase):
    """SCE of the when case holds one setup and one hold group per side
    state, each under its own when."""

    read = LibertyTest.read_text_as_library

    def tables_of(self, text, name="case_scan_when_notes.lib"):
        return {table.key: table for table in self.read(text, name).tables}

    def test_state_groups_form_one_table(self):
        notes, pushout = libraries_of(WHEN_NOTES, WHEN_PUSHOUT)
        plain, _ = libraries_of(SCAN_NOTES, SCAN_PUSHOUT)
        self.assertEqual(len(notes.tables), 28)
        self.assertEqual(len(arc_record.written_arcs([notes, pushout])), 40)
        table = next(table for table in notes.tables if table.arc == SCE_SETUP_RISE)
        self.assertEqual([group.when for group in table.groups], ["!D & SCD", "D & !SCD"])
        self.assertIs(table.groups[0], table)
        self.assertEqual(table.values[0], ["0.121", "0.126", "0.101"])
        self.assertIsNone(table.axes_problem())

        # Only SCE's tables hash otherwise than in the plain scan case
        hashes = {table.key: table.hash for table in plain.tables}
        changed = {table.arc for table in notes.tables if hashes[table.key] != table.hash}
        self.assertEqual(changed, {f"case_sdff/SCE/CLK/{timing_type}/{edge}_constraint"
                                   for timing_type in ("setup_rising", "hold_rising")
                                   for edge in ("rise", "fall")})

    def test_hash_does_not_follow_group_order(self):
        for path in (WHEN_NOTES, WHEN_PUSHOUT):
            text = path.read_text()
            reversed_ = state_groups_reversed(text)
            self.assertNotEqual(reversed_, text)
            self.assertLess(reversed_.index('"!D & SCD"'), reversed_.index('"D & !SCD"'))
            first, second = self.tables_of(text, path.name), self.tables_of(reversed_, path.name)
            with self.subTest(path=path.name):
                self.assertEqual({key: table.hash for key, table in first.items()},
                                 {key: table.hash for key, table in second.items()})

    def test_value_or_when_of_one_state_changes_the_hash(self):
        text = WHEN_NOTES.read_text()
        base = self.tables_of(text)
        cases = {
            "first state": in_state_group(text, "setup_rising", "D & !SCD",
                                          '"0.133, 0.12, 0.107"', '"0.133, 0.121, 0.107"'),
            "second state": in_state_group(text, "setup_rising", "!D & SCD",
                                           '"0.121, 0.126, 0.101"', '"0.121, 0.126, 0.1010"'),
            "when": in_state_group(text, "setup_rising", "!D & SCD",
                                   'when : "!D & SCD"', 'when : "!D & SCD & SCE"'),
        }
        setup_fall = "case_sdff/SCE/CLK/setup_rising/fall_constraint"
        for what, case in cases.items():
            tables = self.tables_of(case)
            with self.subTest(what=what):
                self.assertEqual({key for key in base if base[key].hash != tables[key].hash},
                                 {(SCE_SETUP_RISE, "min_dq")} | (
                                     {(setup_fall, "min_dq")} if what == "when" else set()))

    def test_plain_table_hashes_as_its_group(self):
        # Hashes of plain tables are those that the committed rows hold
        notes, = libraries_of(NOTES)
        table = next(table for table in notes.tables if table.arc == SETUP_RISE)
        self.assertEqual(table.hash, "a3a7324c6fafcca7")
        self.assertEqual(table.hash, arc_record.group_hash(table.criterion, table.template,
                                                           table.index, table.values))

        arc = "sg13g2_dfrbp_1/D/CLK/setup_rising/rise_constraint"
        committed = next(table for table in arc_record.read_library(str(COMMITTED_NOTES)).tables
                         if table.key == (arc, "min_dq"))
        self.assertIsNone(committed.when)
        self.assertEqual(committed.hash, arc_record.read_record(COMMITTED_RECORD)[(arc, "min_dq")].hash)

    def test_repeated_missing_or_empty_when_fails(self):
        text = WHEN_NOTES.read_text()
        cases = {
            "repeated": (text.replace('when : "!D & SCD";', 'when : "D & !SCD";'),
                         'written twice when "D & !SCD"'),
            "repeated apart from spaces": (text.replace('when : "!D & SCD";',
                                                        'when : " D &  !SCD";'),
                                           'written twice when "D & !SCD"'),
            "missing": (text.replace('        when : "!D & SCD";\n', "", 1),
                        "written under a when and without one"),
            "empty": (text.replace('when : "!D & SCD";', 'when : "";', 1), "empty when"),
            "blank": (text.replace('when : "!D & SCD";', 'when : " ";', 1), "empty when"),
            "twice in one group": (text.replace('when : "!D & SCD";',
                                                'when : "!D & SCD";\n        when : "!D";', 1),
                                   "when given twice"),
            "plain": (text.replace('        when : "!D & SCD";\n', "").replace(
                          '        when : "D & !SCD";\n', ""),
                      "written twice, and a row names one table"),
        }
        for what, (case, message) in cases.items():
            with self.subTest(what=what), self.assertRaisesRegex(arc_record.GateError, message):
                self.read(case, "case_scan_when_notes.lib")

    def test_axes_that_differ_fail(self):
        moved = in_state_group(WHEN_NOTES.read_text(), "hold_rising", "!D & SCD",
                               'index_2 ("0.02, 0.08, 0.5")', 'index_2 ("0.02, 0.09, 0.5")')
        pushout = in_state_group(WHEN_PUSHOUT.read_text(), "hold_rising", "!D & SCD",
                                 'index_2 ("0.02, 0.08, 0.5")', 'index_2 ("0.02, 0.09, 0.5")')
        tables = self.tables_of(moved)
        self.assertIn('axes of the group when "D & !SCD" differ from those of the group '
                      'when "!D & SCD"', tables[(SCE_HOLD_FALL, "glitch")].axes_problem())
        self.assertIsNone(tables[(SCE_SETUP_RISE, "min_dq")].axes_problem())

        # Written as a number otherwise, the axis is the same
        same = in_state_group(WHEN_NOTES.read_text(), "hold_rising", "!D & SCD",
                              'index_2 ("0.02, 0.08, 0.5")', 'index_2 ("0.020, 0.08, 0.50")')
        self.assertIsNone(self.tables_of(same)[(SCE_HOLD_FALL, "glitch")].axes_problem())

        with tempfile.TemporaryDirectory() as folder:
            paths = [Path(folder) / WHEN_NOTES.name, Path(folder) / WHEN_PUSHOUT.name]
            paths[0].write_text(moved)
            paths[1].write_text(pushout)
            libraries = libraries_of(*paths)
        cells = {"case_sdff": unseen.read_cell("case_sdff", CELLS)}
        _, jobs = arc_record.plan_rows(arc_record.written_arcs(libraries), cells)
        split = {job.first.key: job for job in jobs if job.problems}
        self.assertEqual(set(split), {(f"case_sdff/SCE/CLK/hold_rising/{edge}_constraint", criterion)
                                      for edge in ("rise", "fall")
                                      for criterion in ("glitch", "pushout")})
        self.assertTrue(all(job.points == [] and "differ from those" in job.problems[0]
                            for job in split.values()))

        rows = passing_rows(libraries)
        status, lines = run_check([(WHEN_NOTES.name, moved), (WHEN_PUSHOUT.name, pushout)], rows)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 4 failed")
        CheckTest.assertFails(self, lines, SCE_HOLD_FALL, "glitch", "axes of the group when")

    def test_opensta_arc_for_every_state_group(self):
        notes, = libraries_of(WHEN_NOTES)
        table = next(table for table in notes.tables if table.arc == SCE_SETUP_RISE)
        one = arc_record.parse_sta_arcs("cell case_sdff\narc case_sdff CLK SCE rise rise setup\n",
                                        "case")
        self.assertEqual(arc_record.missing_arc(table, one),
                         "OpenSTA builds 1 arcs for rise_constraint of the 2 setup_rising groups "
                         "in arc_case_scan_when_notes")
        two = arc_record.parse_sta_arcs("cell case_sdff\n" + 2 * "arc case_sdff CLK SCE rise rise setup\n",
                                        "case")
        self.assertIsNone(arc_record.missing_arc(table, two))

    def test_opensta_checks_the_larger_state_in_both_orders(self):
        cell = unseen.read_cell("case_sdff", CELLS)
        notes, = libraries_of(WHEN_NOTES)
        tables = {table.arc: table for table in notes.tables}
        table = tables[SCE_SETUP_RISE]
        points = arc_record.unseen_points(*table.axes())

        def interpolated(group, data, clock):
            (data_axis, clock_axis), values = group.axes(), group.values
            row = max(index for index in range(len(data_axis) - 1) if data_axis[index] <= data)
            column = max(index for index in range(len(clock_axis) - 1) if clock_axis[index] <= clock)
            across = (data - data_axis[row]) / (data_axis[row + 1] - data_axis[row])
            down = (clock - clock_axis[column]) / (clock_axis[column + 1] - clock_axis[column])
            corner = [[D(values[row + i][column + j]) for j in (0, 1)] for i in (0, 1)]
            return 1000 * ((1 - across) * ((1 - down) * corner[0][0] + down * corner[0][1])
                           + across * ((1 - down) * corner[1][0] + down * corner[1][1]))

        # The larger state changes between the points
        wanted = {}
        for edge in ("rise", "fall"):
            groups = tables[f"case_sdff/SCE/CLK/setup_rising/{edge}_constraint"].groups
            each = [[interpolated(group, *point) for group in groups] for point in points]
            self.assertEqual(len({values.index(max(values)) for values in each}), 2, each)
            wanted[edge] = [max(values) for values in each]

        query = [unseen.ConstraintPoint("case_sdff", "SCE", data, clock, None)
                 for data, clock in points]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / WHEN_NOTES.name
            path.write_text(state_groups_reversed(WHEN_NOTES.read_text()))
            for library in (WHEN_NOTES, path):
                found = unseen.sta_constraints(library, cell, "SCE", query, Path(folder),
                                               f"c_{library.parent.name}")
                for edge in ("rise", "fall"):
                    with self.subTest(library=library, edge=edge):
                        for value, expected in zip((values[f"setup_{edge}"] for values in found),
                                                   wanted[edge]):
                            self.assertLess(abs(value - expected), D("0.001"), (value, expected))


# ----------------------------------------------------------------------------
# Rows from figures
# ----------------------------------------------------------------------------
def figure(criterion, direct, sta, point="p", problem=None):
    return unseen.Figure(criterion, "name", point, D(direct) if direct else None,
                         D(sta) if sta else None, problem)


def row_of(criterion, figures, problems=()):
    return arc_record.summarize("c/D/CLK/setup_rising/rise_constraint", criterion, figures,
                                "1,1;1,1;1,1", "0" * 16, problems)


class SummaryTest(unittest.TestCase):
    def test_constraint_worst_in_both_orders(self):
        small = figure("min_dq", "101.5", "100", "a")
        large = figure("min_dq", "96.75", "100", "b")
        for figures in ([small, large], [large, small]):
            row = row_of("min_dq", figures)
            self.assertEqual((row.worst_error, row.unit, row.bound, row.verdict, row.reason),
                             ("-3.250", "ps", "5.000", "pass", "-"))

    def test_delay_worst_is_largest_against_its_bound(self):
        # 6 % of 30 ps stays inside the 2 ps floor, while 4.9 % of 400 ps
        # is closer to its 5 % bound
        floor_case = figure("delay", "30", "28.2", "a")
        share_case = figure("delay", "400", "380.4", "b")
        for figures in ([floor_case, share_case], [share_case, floor_case]):
            row = row_of("delay", figures)
            self.assertEqual((row.worst_error, row.unit, row.bound, row.verdict),
                             ("+4.900", "%", "5.000", "pass"))

    def test_delay_floor_bound_in_percent(self):
        row = row_of("delay", [figure("delay", "30", "28.5")])
        self.assertEqual((row.worst_error, row.bound, row.verdict), ("+5.000", "6.667", "pass"))
        row = row_of("delay", [figure("delay", "30", "28")])
        self.assertEqual((row.worst_error, row.bound, row.verdict), ("+6.667", "6.667", "pass"))
        row = row_of("delay", [figure("delay", "30", "27.99")])
        self.assertEqual(row.verdict, "miss")
        self.assertIn("+6.700 % at p against 6.667 %", row.reason)

    def test_constraint_just_past_bound_misses(self):
        self.assertEqual(row_of("glitch", [figure("glitch", "-45", "-50")]).verdict, "pass")
        for direct in ("-44.999", "-55.001"):
            row = row_of("glitch", [figure("glitch", direct, "-50")])
            self.assertEqual(row.verdict, "miss")
            self.assertIn("5.001 ps at p against 5.000 ps", row.reason)

    def test_error_is_rounded_away_from_zero(self):
        row = row_of("pushout", [figure("pushout", "105.0001", "100")])
        self.assertEqual((row.worst_error, row.verdict), ("+5.001", "miss"))
        row = row_of("pushout", [figure("pushout", "94.9999", "100")])
        self.assertEqual((row.worst_error, row.verdict), ("-5.001", "miss"))

    def test_failed_or_flagged_search_is_a_miss(self):
        good = figure("min_dq", "100.5", "100", "a")
        for problem in ("setup search at window end", "setup search failed", "slipcq exit 1"):
            flagged = figure("min_dq", None, None, "b", problem)
            for figures in ([good, flagged], [flagged, good]):
                row = row_of("min_dq", figures)
                self.assertEqual(row.verdict, "miss")
                self.assertIn(f"b: {problem}", row.reason)
                self.assertEqual(row.worst_error, "+0.500")

    def test_row_without_any_value(self):
        row = row_of("delay", [], ["no direct run for timing type clear"])
        self.assertEqual((row.worst_error, row.bound, row.verdict),
                         ("-", "-", "miss"))
        self.assertEqual(row.reason, "no direct run for timing type clear")
        self.assertEqual(row_of("delay", []).verdict, "miss")

    def test_report_worst_per_criterion_in_both_orders(self):
        small = arc_record.Row("a/D/CLK/setup_rising/rise_constraint", "min_dq", "+1.000", "ps",
                               "5.000", "pass", "-", "0" * 16, "-")
        large = arc_record.Row("b/D/CLK/setup_rising/rise_constraint", "min_dq", "-3.000", "ps",
                               "5.000", "pass", "-", "0" * 16, "-")
        for rows in ([small, large], [large, small]):
            out = io.StringIO()
            self.assertEqual(arc_record.report_rows(rows, out), (2, 0))
            lines = out.getvalue().splitlines()
            self.assertIn("worst min_dq -3.000 ps b/D/CLK/setup_rising/rise_constraint", lines)
            self.assertIn("worst delay - %", lines)
            self.assertEqual(lines[-1], "2 arcs, 0 missed")


# ----------------------------------------------------------------------------
# Record file
# ----------------------------------------------------------------------------
class RecordFileTest(unittest.TestCase):
    def setUp(self):
        self.rows = passing_rows(libraries_of(NOTES, PUSHOUT))
        self.text = arc_record.record_text(self.rows)

    def read(self, text):
        return read_written(arc_record.read_record, "record.tsv", text)

    def test_round_trip(self):
        rows = self.read(self.text)
        self.assertEqual(len(rows), 12)
        self.assertEqual([row.fields() for row in rows.values()],
                         [row.fields() for row in self.rows])
        self.assertTrue(self.text.startswith(arc_record.GENERATED + "\n"))

    def test_garbled_lines_fail(self):
        line = next(line for line in self.text.splitlines() if line.startswith(SETUP_RISE))
        fields = line.split("\t")

        def changed(index, value):
            return "\t".join(fields[:index] + [value] + fields[index + 1:])

        cases = {
            "fields":    "\t".join(fields[:-1]),
            "spaces":    " ".join(fields),
            "arc":       changed(0, "case_dff/D/setup_rising/rise_constraint"),
            "criterion": changed(1, "min-dq"),
            "error":     changed(2, "+1.0.0"),
            "unit":      changed(3, "%"),
            "bound":     changed(4, "-5"),
            "verdict":   changed(5, "ok"),
            "points":    changed(6, "0.025,0.02;0.01,0.035"),
            "hash":      changed(7, "12345"),
            "reason":    changed(8, ""),
            "one dash":  changed(4, "-"),
            "blank":     "",
        }
        for what, bad in cases.items():
            with self.subTest(what=what), self.assertRaises(arc_record.GateError):
                self.read(self.text.replace(line, bad))

    def test_header_and_first_line_fail(self):
        lines = self.text.splitlines(keepends=True)
        header = next(index for index, line in enumerate(lines) if line.startswith("arc\t"))
        cases = {
            "no generated line": "".join(lines[1:]),
            "edited generated line": lines[0].replace("Do not edit", "Edit") + "".join(lines[1:]),
            "header": "".join(lines[:header] + ["arc\tcriterion\n"] + lines[header + 1:]),
            "no header": "".join(lines[:header]),
            "twice": self.text + lines[-1],
            "empty": "",
        }
        for what, bad in cases.items():
            with self.subTest(what=what), self.assertRaises(arc_record.GateError):
                self.read(bad)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(arc_record.GateError):
                arc_record.read_record(Path(folder) / "absent.tsv")


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
PENDING_TEXT = "# case pending list\nslipcq:cell:nokit_cell  not characterized yet\n"


def run_check(libraries, rows=None, record=None, pending=None, extra=()):
    """Runs check on libraries given as paths or as (file name, text)."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        paths = []
        for library in libraries:
            if isinstance(library, tuple):
                path = folder / library[0]
                path.write_text(library[1])
            else:
                path = library
            paths.append(str(path))
        if record is None:
            record = arc_record.record_text(
                rows if rows is not None else passing_rows(libraries_of(*paths)))
        (folder / "record.tsv").write_text(record)
        (folder / "pending").write_text(PENDING_TEXT if pending is None else pending)
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            status = arc_record.main(["check", "--liberty", *paths,
                                      "--record", str(folder / "record.tsv"),
                                      "--pending", str(folder / "pending"),
                                      "--work", str(folder / "work"), *extra])
        return status, out.getvalue().splitlines()


class MergeTest(unittest.TestCase):
    def setUp(self):
        self.rows = passing_rows(libraries_of(NOTES, PUSHOUT))
        self.folder = Path(tempfile.mkdtemp(prefix="merge_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, rows):
        path = self.folder / name
        path.write_text(arc_record.record_text(rows))
        return path

    def merge(self, *paths):
        out = self.folder / "merged.tsv"
        options = argparse.Namespace(record=[str(path) for path in paths], out=str(out))
        with contextlib.redirect_stdout(io.StringIO()):
            counts = arc_record.merge(options)
        return counts, out

    def test_disjoint_records_in_both_orders(self):
        first = self.write("first.tsv", self.rows[:5])
        second = self.write("second.tsv", self.rows[5:])
        for order in ((first, second), (second, first)):
            counts, out = self.merge(*order)
            self.assertEqual(counts, (12, 0))
            self.assertEqual(out.read_text(), arc_record.record_text(self.rows))

    def test_row_in_two_records_fails(self):
        first = self.write("first.tsv", self.rows[:6])
        second = self.write("second.tsv", self.rows[5:])
        with self.assertRaisesRegex(arc_record.GateError, "also in"):
            self.merge(first, second)

    def test_missing_garbled_or_empty_record_fails(self):
        good = self.write("good.tsv", self.rows)
        garbled = self.folder / "garbled.tsv"
        garbled.write_text(arc_record.record_text(self.rows).replace("\tpass\t", "\tpassed\t", 1))
        empty = self.write("empty.tsv", [])
        for paths, words in (((good, self.folder / "none.tsv"), "cannot read"),
                             ((good, garbled), "verdict"),
                             ((empty,), "no row")):
            with self.subTest(words=words), self.assertRaisesRegex(arc_record.GateError, words):
                self.merge(*paths)


class CheckTest(unittest.TestCase):
    PENDING = PENDING_TEXT

    def run_check(self, *args, **kwargs):
        return run_check(*args, **kwargs)

    def assertFails(self, lines, arc, criterion, reason):
        self.assertTrue(any(line.startswith(f"FAIL {arc} {criterion}: ") and reason in line
                            for line in lines), lines)

    def test_matching_record_passes(self):
        status, lines = self.run_check([NOTES, PUSHOUT])
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines, ["12 arcs, 0 failed"])

    def test_changed_arc_fails(self):
        rows = passing_rows(libraries_of(NOTES, PUSHOUT))
        changed = ("case_notes.lib", edited(NOTES.read_text(), '"0.13, 0.12, 0.1"',
                                            '"0.13, 0.121, 0.1"'))
        status, lines = self.run_check([changed, PUSHOUT], rows)
        self.assertEqual(status, 1)
        self.assertFails(lines, SETUP_RISE, "min_dq", "differs from the row's")
        self.assertEqual(lines[-1], "12 arcs, 1 failed")

    def test_rewritten_number_is_a_change(self):
        rows = passing_rows(libraries_of(NOTES, PUSHOUT))
        changed = ("case_notes.lib", edited(NOTES.read_text(), '"0.13, 0.12, 0.1"',
                                            '"0.13, 0.120, 0.1"'))
        status, lines = self.run_check([changed, PUSHOUT], rows)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "12 arcs, 1 failed")

    def test_missing_row_fails(self):
        rows = [row for row in passing_rows(libraries_of(NOTES, PUSHOUT))
                if row.key != (HOLD_FALL, "glitch")]
        status, lines = self.run_check([NOTES, PUSHOUT], rows)
        self.assertEqual(status, 1)
        self.assertFails(lines, HOLD_FALL, "glitch", "written arc has no row")
        self.assertEqual(lines[-1], "12 arcs, 1 failed")

    def left_out(self):
        """The pushout hold fall table left out, and its row a miss."""
        pushout = ("case_pushout.lib", without_table(PUSHOUT.read_text(), "hold_rising",
                                                     "fall_constraint"))
        rows = passing_rows(libraries_of(NOTES, PUSHOUT))
        for row in rows:
            if row.key == (HOLD_FALL, "pushout"):
                row.worst_error, row.verdict = "+7.250", "miss"
                row.reason = "+7.250 ps at 0.01,0.035 against 5.000 ps"
        return pushout, rows

    def test_left_out_arc_passes_with_its_pending_row(self):
        pushout, rows = self.left_out()
        pending = self.PENDING + ("slipcq:arc:case_dff/D/CLK/hold_rising/fall_constraint/pushout"
                                  "  left out, +7.250 ps between grid points against 5 ps\n")
        status, lines = self.run_check([NOTES, pushout], rows, pending=pending)
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines, ["12 arcs, 0 failed"])

    def test_left_out_arc_without_pending_row_fails(self):
        pushout, rows = self.left_out()
        status, lines = self.run_check([NOTES, pushout], rows)
        self.assertEqual(status, 1)
        self.assertFails(lines, HOLD_FALL, "pushout", "is not pending")
        self.assertEqual(lines[-1], "12 arcs, 1 failed")

    def test_pending_row_must_quote_the_error(self):
        pushout, rows = self.left_out()
        for reason in ("left out, misses its bound", "left out, +7.25 ps", "left out, -7.250 ps"):
            pending = self.PENDING + ("slipcq:arc:case_dff/D/CLK/hold_rising/fall_constraint/"
                                      f"pushout  {reason}\n")
            with self.subTest(reason=reason):
                status, lines = self.run_check([NOTES, pushout], rows, pending=pending)
                self.assertEqual(status, 1)
                self.assertFails(lines, HOLD_FALL, "pushout", "does not quote")

    def test_left_out_arc_without_value_quotes_its_reason(self):
        pushout, rows = self.left_out()
        for row in rows:
            if row.key == (HOLD_FALL, "pushout"):
                row.worst_error, row.bound = "-", "-"
                row.reason = "0.01,0.035: pushout_hold search at window end"
        key = "slipcq:arc:case_dff/D/CLK/hold_rising/fall_constraint/pushout"
        good = self.PENDING + f"{key}  left out, 0.01,0.035: pushout_hold search at window end\n"
        status, lines = self.run_check([NOTES, pushout], rows, pending=good)
        self.assertEqual(status, 0, lines)
        status, lines = self.run_check([NOTES, pushout], rows,
                                       pending=self.PENDING + f"{key}  left out\n")
        self.assertEqual(status, 1)

    def test_shared_delay_arc(self):
        rows = passing_rows(libraries_of(NOTES, PUSHOUT))
        self.assertEqual(sum(row.arc == CELL_RISE for row in rows), 1)
        changed = ("case_pushout.lib", edited(PUSHOUT.read_text(), '"0.22, 0.26, 0.62"',
                                              '"0.22, 0.261, 0.62"'))
        status, lines = self.run_check([NOTES, changed], rows)
        self.assertEqual(status, 1)
        self.assertFails(lines, CELL_RISE, "delay", "in arc_case_typ_pushout differs")
        self.assertFalse(any("arc_case_typ_notes differs" in line for line in lines))
        self.assertEqual(lines[-1], "12 arcs, 1 failed")

    def test_row_at_and_past_bound(self):
        libraries = libraries_of(NOTES, PUSHOUT)
        for error, status in (("+5.000", 0), ("-5.000", 0), ("+5.001", 1), ("-5.001", 1)):
            with self.subTest(error=error):
                rows = passing_rows(libraries, {(SETUP_RISE, "pushout"): error})
                result, lines = self.run_check([NOTES, PUSHOUT], rows)
                self.assertEqual(result, status, lines)
                if status:
                    self.assertFails(lines, SETUP_RISE, "pushout", "over its bound")

    def test_delay_row_at_and_past_bound(self):
        libraries = libraries_of(NOTES, PUSHOUT)
        for error, bound, status in (("+6.667", "6.667", 0), ("-6.668", "6.667", 1),
                                     ("+5.000", "5.000", 0), ("+5.001", "5.000", 1),
                                     ("+4.000", "4.999", 1)):
            with self.subTest(error=error, bound=bound):
                rows = passing_rows(libraries, {(CELL_RISE, "delay"): error})
                for row in rows:
                    if row.key == (CELL_RISE, "delay"):
                        row.bound = bound
                result, lines = self.run_check([NOTES, PUSHOUT], rows)
                self.assertEqual(result, status, lines)

    def test_widened_constraint_bound_fails(self):
        rows = passing_rows(libraries_of(NOTES, PUSHOUT))
        rows[0].bound = "5.500"
        status, lines = self.run_check([NOTES, PUSHOUT], rows)
        self.assertEqual(status, 1)
        self.assertFails(lines, rows[0].arc, rows[0].criterion, "is not 5 ps")

    def test_missed_row_of_written_arc_fails(self):
        rows = passing_rows(libraries_of(NOTES, PUSHOUT))
        rows[3].verdict, rows[3].reason = "miss", "0.01,0.035: hold search at window end"
        status, lines = self.run_check([NOTES, PUSHOUT], rows)
        self.assertEqual(status, 1)
        self.assertFails(lines, rows[3].arc, rows[3].criterion, "window end")

    def test_garbled_record_fails(self):
        text = arc_record.record_text(passing_rows(libraries_of(NOTES, PUSHOUT)))
        status, lines = self.run_check([NOTES, PUSHOUT], record=text.replace("\tpass\t",
                                                                             "\tpassed\t", 1))
        self.assertEqual((status, lines), (2, ["0 arcs, 1 failed"]))

    def test_missing_or_unreadable_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            absent = Path(folder) / "absent_notes.lib"
            status, lines = self.run_check([absent, PUSHOUT],
                                           record=arc_record.record_text([]))
            self.assertEqual((status, lines), (2, ["0 arcs, 1 failed"]))
        for library in (GARBLED, ("odd.lib", NOTES.read_text().replace("typ_notes", "typ"))):
            with self.subTest(library=library):
                status, lines = self.run_check([library], record=arc_record.record_text([]))
                self.assertEqual((status, lines), (2, ["0 arcs, 1 failed"]))

    def test_missing_pending_list_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_check(
                [NOTES, PUSHOUT], extra=["--pending", str(Path(folder) / "absent")])
        self.assertEqual((status, lines), (2, ["0 arcs, 1 failed"]))

    def test_missing_sta_fails(self):
        saved = os.environ["PATH"]
        try:
            os.environ["PATH"] = "/nonexistent"
            status, lines = self.run_check([NOTES, PUSHOUT])
        finally:
            os.environ["PATH"] = saved
        self.assertEqual((status, lines), (2, ["0 arcs, 1 failed"]))

    def test_row_without_its_library_fails(self):
        rows = passing_rows(libraries_of(NOTES, PUSHOUT))
        status, lines = self.run_check([NOTES], rows)
        self.assertEqual(status, 1)
        self.assertFails(lines, SETUP_RISE, "pushout", "no pushout library is given")

    def test_wrong_type_group_has_no_opensta_arc(self):
        status, lines = self.run_check([CLEAR])
        self.assertEqual(status, 1)
        failed = [line for line in lines if line.startswith("FAIL ")]
        self.assertEqual(len(failed), 2, lines)
        for table in ("cell_rise", "rise_transition"):
            self.assertFails(lines, f"case_dff/Q_N/RESET_B/clear/{table}", "delay",
                             "OpenSTA builds no arc from RESET_B to Q_N for the clear group")
        self.assertEqual(lines[-1], "10 arcs, 2 failed")

    def test_right_type_group_has_an_opensta_arc(self):
        preset = ("fixed_notes.lib", edited(CLEAR.read_text(), "timing_type : clear;",
                                            "timing_type : preset;"))
        status, lines = self.run_check([preset])
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines, ["10 arcs, 0 failed"])


class ScanCheckTest(unittest.TestCase):
    """Check on the scan case, whose clear and preset groups form a pair on
    each asynchronous pin."""

    assertFails = CheckTest.assertFails

    def run_edited(self, old, new):
        notes = ("case_scan_notes.lib", edited(SCAN_NOTES.read_text(), old, new))
        pushout = ("case_scan_pushout.lib", edited(SCAN_PUSHOUT.read_text(), old, new))
        return run_check([notes, pushout])

    def test_scan_case_passes(self):
        status, lines = run_check([SCAN_NOTES, SCAN_PUSHOUT])
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines, ["40 arcs, 0 failed"])

    def test_state_groups_pass_and_their_rows_are_new(self):
        status, lines = run_check([WHEN_NOTES, WHEN_PUSHOUT])
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines, ["40 arcs, 0 failed"])

        # The rows of the plain scan case fit every arc but SCE's
        rows = passing_rows(libraries_of(SCAN_NOTES, SCAN_PUSHOUT))
        status, lines = run_check([WHEN_NOTES, WHEN_PUSHOUT], rows)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 8 failed")
        self.assertFails(lines, SCE_SETUP_RISE, "pushout", "in arc_case_scan_when_pushout differs")
        self.assertTrue(all(line.startswith("FAIL case_sdff/SCE/") for line in lines[:-1]), lines)

    def test_row_must_hold_the_extra_points(self):
        libraries = libraries_of(SCAN_NOTES, SCAN_PUSHOUT)
        rows = passing_rows(libraries)
        with tempfile.TemporaryDirectory() as folder:
            points = Path(folder) / "points.tsv"
            points.write_text("case_sdff/SCE/CLK/setup_rising/* 0.3,0.07\n")
            status, lines = run_check([SCAN_NOTES, SCAN_PUSHOUT], rows,
                                      extra=("--extra-points", str(points)))
            self.assertEqual(status, 1)
            self.assertFails(lines, SCE_SETUP_RISE, "min_dq", "lacks the extra points 0.3,0.07")
            self.assertEqual(lines[-1], "40 arcs, 4 failed")

            for row in rows:
                if row.arc.startswith("case_sdff/SCE/CLK/setup_rising/"):
                    row.points += ";0.3,0.07"
            status, lines = run_check([SCAN_NOTES, SCAN_PUSHOUT], rows,
                                      extra=("--extra-points", str(points)))
            self.assertEqual(status, 0, lines)

            points.write_text("case_sdff/SCE/CLK/recovery_rising/* 0.3,0.07\n")
            status, lines = run_check([SCAN_NOTES, SCAN_PUSHOUT], rows,
                                      extra=("--extra-points", str(points)))
            self.assertEqual(status, 2)
            self.assertEqual(lines, ["0 arcs, 1 failed"])

    def test_clear_group_on_rising_output_fails(self):
        # RESET_B to Q_N typed clear, as by pin, beside a right RESET_B to Q
        status, lines = self.run_edited(RESET_Q_N_GROUP, RESET_Q_N_GROUP.replace(
            "timing_type : preset", "timing_type : clear"))
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 2 failed")
        for table in ("cell_rise", "rise_transition"):
            self.assertFails(lines, f"case_sdff/Q_N/RESET_B/clear/{table}", "delay",
                             "OpenSTA builds no arc from RESET_B to Q_N for the clear group")
        self.assertFalse(any(line.startswith(f"FAIL {RESET_Q}/") for line in lines), lines)

    def test_preset_group_on_falling_output_fails(self):
        old = ('related_pin : "SET_B";\n        timing_type : clear;\n'
               '        timing_sense : positive_unate;')
        status, lines = self.run_edited(old, old.replace("timing_type : clear",
                                                         "timing_type : preset"))
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 2 failed")
        for table in ("cell_fall", "fall_transition"):
            self.assertFails(lines, f"case_sdff/Q_N/SET_B/preset/{table}", "delay",
                             "OpenSTA builds no arc")

    def test_arc_from_edge_that_does_not_assert_fails(self):
        status, lines = self.run_edited(RESET_Q_GROUP, RESET_Q_GROUP.replace(
            "positive_unate", "negative_unate"))
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 2 failed")
        for table in ("cell_fall", "fall_transition"):
            self.assertFails(lines, f"{RESET_Q}/{table}", "delay",
                             "from RESET_B rise, which does not assert it")

    def test_arc_from_both_edges_fails(self):
        status, lines = self.run_edited(RESET_Q_GROUP, RESET_Q_GROUP.replace(
            "\n        timing_sense : positive_unate;", ""))
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 2 failed")
        self.assertFails(lines, f"{RESET_Q}/cell_fall", "delay", "which does not assert it")

    def test_unknown_asserting_edge_fails(self):
        status, lines = self.run_edited('clear : "!RESET_B";', 'clear : "!RESET_B & !SCE";')
        self.assertEqual(status, 1, lines)
        self.assertEqual(lines[-1], "40 arcs, 4 failed")
        self.assertFails(lines, f"{RESET_Q_N}/cell_rise", "delay",
                         "edge at which it asserts is unknown")


class LatchCheckTest(unittest.TestCase):
    """Check on the latch case, whose D-to-Q arc OpenSTA builds as a latch
    arc and whose checks start on the falling GATE edge."""

    assertFails = CheckTest.assertFails

    def test_latch_case_passes(self):
        status, lines = run_check([LATCH_NOTES, LATCH_PUSHOUT])
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines, ["16 arcs, 0 failed"])

    def test_latch_arc_without_row_fails(self):
        for key in ((f"{THROUGH}/cell_fall", "delay"), (LATCH_HOLD_FALL, "pushout")):
            with self.subTest(key=key):
                rows = [row for row in passing_rows(libraries_of(LATCH_NOTES, LATCH_PUSHOUT))
                        if row.key != key]
                status, lines = run_check([LATCH_NOTES, LATCH_PUSHOUT], rows)
                self.assertEqual(status, 1)
                self.assertFails(lines, *key, "written arc has no row")
                self.assertEqual(lines[-1], "16 arcs, 1 failed")

    def test_d_to_q_group_of_another_pin_fails(self):
        # The combinational group moved to GATE leaves no arc from D, and
        # its tables' rows no longer match a written arc
        group = 'related_pin : "D";\n        timing_type : combinational;'
        moved = [(path.name, edited(path.read_text(), group, group.replace('"D"', '"GATE"')))
                 for path in (LATCH_NOTES, LATCH_PUSHOUT)]
        rows = passing_rows(libraries_of(LATCH_NOTES, LATCH_PUSHOUT))
        status, lines = run_check(moved, rows)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "20 arcs, 8 failed")
        for table in unseen.DELAY_QUANTITIES:
            self.assertFails(lines, f"{THROUGH}/{table}", "delay", "arc is not written")
            self.assertFails(lines, f"case_latch/Q/GATE/combinational/{table}", "delay",
                             "OpenSTA builds no arc from GATE to Q for the combinational group")


# ----------------------------------------------------------------------------
# Record with a stand-in slipcq
# ----------------------------------------------------------------------------
FAKE_SLIPCQ = """\
import json
import sys
from pathlib import Path

arguments = sys.argv[1:]


def option(name):
    return arguments[arguments.index(name) + 1]


cell = Path(option("--cell")).stem
if arguments[0] == "point":
    key = " ".join(["point", cell, option("--pin"), option("--edge"), option("--data-slew"),
                    option("--clock-slew")])
else:
    outputs = []
    for word in arguments[arguments.index("--output") + 1:]:
        if word.startswith("--"):
            break
        outputs.append(word)
    related = option("--related") if "--related" in arguments else "-"
    key = " ".join(["delay", cell, related, option("--slew"), option("--load"), *outputs])
answer = json.loads((Path(__file__).parent / "answers.json").read_text())[key]
sys.stdout.write(answer["stdout"])
sys.exit(answer["status"])
"""


class RecordTest(unittest.TestCase):
    """Runs record on the case libraries, with slipcq replaced by a script that
    answers OpenSTA's own values plus a set offset."""

    OFFSETS = {"setup": D("2"), "hold": D("-3"), "pushout_setup": D("4"),
               "pushout_hold": D("-1")}
    DELAY_SCALE = D("1.03")

    @classmethod
    def setUpClass(cls):
        cls.libraries = libraries_of(NOTES, PUSHOUT)
        cls.cell = unseen.read_cell("case_dff", CELLS)
        plan, _ = arc_record.plan_rows(arc_record.written_arcs(cls.libraries),
                                       {"case_dff": cls.cell})
        cls.point_runs = sorted(plan.point_runs)
        cls.delay_runs = sorted(plan.delay_runs)
        pairs = sorted({(data, clock) for *_, data, clock in cls.point_runs})
        loads = [(slew, load) for _, _, slew, load in cls.delay_runs]
        with tempfile.TemporaryDirectory() as folder:
            cls.constraints = {
                library.kind: dict(zip(pairs, unseen.sta_constraints(
                    library.path, cls.cell, "D",
                    [unseen.ConstraintPoint("case_dff", "D", data, clock, None)
                     for data, clock in pairs], Path(folder), f"c_{library.kind}")))
                for library in cls.libraries}
            cls.delays = dict(zip(loads, unseen.sta_delays(
                NOTES, cls.cell, ("Q",),
                [unseen.DelayPoint("case_dff", "CLK", slew, load) for slew, load in loads],
                Path(folder), "d")))

    def answers(self):
        found = {}
        for cell, pin, label, edge, data, clock in self.point_runs:
            text = f"data_slew_ns = {data}\nclock_slew_ns = {clock}\nedge = {edge}\n"
            for search, kind, check in (("setup", "notes", "setup"), ("hold", "notes", "hold"),
                                        ("pushout_setup", "pushout", "setup"),
                                        ("pushout_hold", "pushout", "hold")):
                value = self.constraints[kind][(data, clock)][f"{check}_{edge}"]
                text += (f"{search}_ps = {value + self.OFFSETS[search]}\n{search}_ok = 1\n"
                         f"{search}_at_window_end = 0\n")
            found[f"point {cell} {label} {edge} {data} {clock}"] = text
        for cell, related, slew, load in self.delay_runs:
            values = self.delays[(slew, load)]
            found[f"delay {cell} - {slew} {load} Q"] = "".join(
                f"Q_{quantity}_ps = {values[('Q', quantity)] * self.DELAY_SCALE}\n"
                for quantity in unseen.DELAY_QUANTITIES)
        return {key: {"stdout": text, "status": 0} for key, text in found.items()}

    def run_record(self, answers, libraries=(NOTES, PUSHOUT)):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            fake = folder / "slipcq"
            fake.write_text(f"#!{sys.executable}\n" + FAKE_SLIPCQ)
            fake.chmod(0o755)
            (folder / "answers.json").write_text(json.dumps(answers))
            out = io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
                status = arc_record.main(["record", "--slipcq", str(fake),
                                          "--liberty", *map(str, libraries),
                                          "--work", str(folder / "work"), "--jobs", "2",
                                          "--out", str(folder / "record.tsv"),
                                          "--cells", str(CELLS), "--corner", str(CASE_CORNER)])
            record = folder / "record.tsv"
            text = record.read_text() if record.exists() else None
            return status, out.getvalue().splitlines(), text

    def test_record_passes_and_checks(self):
        status, lines, text = self.run_record(self.answers())
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "12 arcs, 0 missed")
        self.assertIn("worst min_dq +2.000 ps case_dff/D/CLK/setup_rising/fall_constraint",
                      lines)
        self.assertIn("worst glitch -3.000 ps case_dff/D/CLK/hold_rising/fall_constraint", lines)
        self.assertIn("worst pushout +4.000 ps case_dff/D/CLK/setup_rising/fall_constraint",
                      lines)
        self.assertTrue(any(line.startswith("worst delay +2.913 % ") for line in lines), lines)
        self.assertEqual(len(self.point_runs), 6)
        self.assertEqual(len(self.delay_runs), 3)

        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.tsv"
            path.write_text(text)
            rows = list(arc_record.read_record(path).values())
        self.assertEqual(len(rows), 12)
        self.assertTrue(all(row.verdict == "pass" for row in rows))
        self.assertEqual({row.points for row in rows if row.criterion != "delay"},
                         {"0.025,0.02;0.01,0.035;0.12,0.175"})
        self.assertEqual({row.points for row in rows if row.criterion == "delay"},
                         {"0.03,0.001;0.01,0.0055;0.15,0.055"})

        status, lines = run_check([NOTES, PUSHOUT], record=text)
        self.assertEqual(status, 0, lines)

    def test_flagged_search_is_a_miss(self):
        answers = self.answers()
        cell, pin, label, edge, data, clock = self.point_runs[0]
        key = f"point {cell} {label} {edge} {data} {clock}"
        answers[key]["stdout"] = answers[key]["stdout"].replace(
            "pushout_hold_at_window_end = 0", "pushout_hold_at_window_end = 1")
        status, lines, text = self.run_record(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "12 arcs, 1 missed")
        missed = [line for line in lines if line.startswith("MISS ")]
        self.assertEqual(len(missed), 1)
        self.assertIn(f"/hold_rising/{edge}_constraint pushout", missed[0])
        self.assertIn("window end", missed[0])

    def test_failed_delay_run_misses_every_delay_arc(self):
        answers = self.answers()
        cell, related, slew, load = self.delay_runs[0]
        answers[f"delay {cell} - {slew} {load} Q"] = {"stdout": "", "status": 1}
        status, lines, text = self.run_record(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "12 arcs, 4 missed")
        self.assertTrue(all(" delay " in line for line in lines if line.startswith("MISS ")))

    def test_values_past_bound_miss(self):
        answers = self.answers()
        for key, answer in answers.items():
            if key.startswith("delay "):
                answer["stdout"] = "".join(
                    f"{name} = {D(value) * D('1.03'):.3f}\n" for name, value in
                    (line.split(" = ") for line in answer["stdout"].splitlines()))
        status, lines, text = self.run_record(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "12 arcs, 4 missed")

    def test_library_without_a_group_is_read_for_the_others(self):
        with tempfile.TemporaryDirectory() as folder:
            pushout = Path(folder) / "case_pushout.lib"
            pushout.write_text(without_group(PUSHOUT.read_text(), "hold_rising"))
            status, lines, text = self.run_record(self.answers(), (NOTES, pushout))
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "10 arcs, 0 missed")
        self.assertFalse(any("hold_rising" in line and " pushout " in line for line in lines))

    def test_delay_group_that_differs_between_libraries_is_a_miss(self):
        with tempfile.TemporaryDirectory() as folder:
            pushout = Path(folder) / "case_pushout.lib"
            pushout.write_text(edited(PUSHOUT.read_text(), '"0.22, 0.26, 0.62"',
                                      '"0.22, 0.261, 0.62"'))
            status, lines, text = self.run_record(self.answers(), (NOTES, pushout))
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "12 arcs, 1 missed")
        self.assertTrue(any(line.startswith(f"MISS {CELL_RISE} delay ")
                            and "group differs between arc_case_typ_notes and "
                                "arc_case_typ_pushout" in line for line in lines), lines)

    def test_arc_without_direct_run_is_a_miss(self):
        status, lines, text = self.run_record(self.answers(), (CLEAR,))
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "10 arcs, 2 missed")
        for table in ("cell_rise", "rise_transition"):
            self.assertIn(f"MISS case_dff/Q_N/RESET_B/clear/{table} delay - % bound - "
                          "(Q_N is not an output of case_dff)", lines)
        self.assertIn("\tmiss\t-\t", text)

    def test_unknown_library_fails_without_record(self):
        with tempfile.TemporaryDirectory() as folder:
            odd = Path(folder) / "odd.lib"
            odd.write_text(NOTES.read_text().replace("typ_notes", "typ"))
            status, lines, text = self.run_record(self.answers(), (odd,))
        self.assertEqual((status, lines, text), (2, ["0 arcs, 1 failed"], None))


class ScanRecordTest(unittest.TestCase):
    """Record on the scan case. SCE is searched in two states and the larger
    value is compared, and the clear and preset arcs come from slipcq delay
    --related."""

    OFFSETS = RecordTest.OFFSETS
    DELAY_SCALE = D("1.02")

    # Every state but the larger answers this much less, which would miss
    # the bound if record took it
    STATE_GAP = D("12")

    run_record = RecordTest.run_record
    LIBRARIES = (SCAN_NOTES, SCAN_PUSHOUT)

    @classmethod
    def setUpClass(cls):
        cls.libraries = libraries_of(*cls.LIBRARIES)
        cls.cell = unseen.read_cell("case_sdff", CELLS)
        plan, _ = arc_record.plan_rows(arc_record.written_arcs(cls.libraries),
                                       {"case_sdff": cls.cell})
        cls.point_runs = sorted(plan.point_runs)
        cls.delay_runs = sorted(plan.delay_runs)
        cls.constraints = {}
        cls.delays = {}
        with tempfile.TemporaryDirectory() as folder:
            for pin in cls.cell.constrained:
                pairs = sorted({(data, clock) for _, mine, _, _, data, clock in cls.point_runs
                                if mine == pin})
                points = [unseen.ConstraintPoint("case_sdff", pin, data, clock, None)
                          for data, clock in pairs]
                for library in cls.libraries:
                    cls.constraints[(library.kind, pin)] = dict(zip(pairs, unseen.sta_constraints(
                        library.path, cls.cell, pin, points, Path(folder),
                        f"c_{library.kind}_{pin}")))
            for related in ("CLK", "RESET_B", "SET_B"):
                loads = [(slew, load) for _, mine, slew, load in cls.delay_runs
                         if mine == related]
                cls.delays[related] = dict(zip(loads, unseen.sta_delays(
                    SCAN_NOTES, cls.cell, ("Q", "Q_N"),
                    [unseen.DelayPoint("case_sdff", related, slew, load) for slew, load in loads],
                    Path(folder), f"d_{related}", related)))

    def answers(self, larger=0, extra=None, scales=None):
        """State number 'larger' of SCE answers OpenSTA's value plus the
        offset and any extra of its search, the other STATE_GAP less. Delay
        tables answer OpenSTA's value times DELAY_SCALE, or their own scale."""
        extra = extra or {}
        scales = scales or {}
        found = {}
        for cell, pin, label, edge, data, clock in self.point_runs:
            labels = [state.label for state in self.cell.states[pin]]
            number_ = labels.index(label) if len(labels) > 1 else larger
            text = f"data_slew_ns = {data}\nclock_slew_ns = {clock}\nedge = {edge}\n"
            for search, kind, check in (("setup", "notes", "setup"), ("hold", "notes", "hold"),
                                        ("pushout_setup", "pushout", "setup"),
                                        ("pushout_hold", "pushout", "hold")):
                value = (self.constraints[(kind, pin)][(data, clock)][f"{check}_{edge}"]
                         + self.OFFSETS[search])
                if number_ != larger:
                    value -= self.STATE_GAP
                elif pin == "SCE":
                    value += extra.get(search, 0)
                text += (f"{search}_ps = {value}\n{search}_ok = 1\n"
                         f"{search}_at_window_end = 0\n")
            found[f"point {cell} {label} {edge} {data} {clock}"] = text
        for cell, related, slew, load in self.delay_runs:
            values = self.delays[related][(slew, load)]
            text = ""
            for output in ("Q", "Q_N"):
                arc = self.cell.async_arc(related, output)
                for quantity in arc.quantities if arc else unseen.DELAY_QUANTITIES:
                    scale = scales.get((related, output, quantity), self.DELAY_SCALE)
                    text += f"{output}_{quantity}_ps = {values[(output, quantity)] * scale}\n"
                if arc:
                    text += f"{output}_slowest_state = CLK=0 data=1\n"
            name = "-" if related == "CLK" else related
            found[f"delay {cell} {name} {slew} {load} Q Q_N"] = text
        return {key: {"stdout": text, "status": 0} for key, text in found.items()}

    def record(self, answers, libraries=None):
        return self.run_record(answers, libraries or self.LIBRARIES)

    def test_runs_per_state_and_related_pin(self):
        labels = {label for _, pin, label, *_ in self.point_runs if pin == "SCE"}
        self.assertEqual(labels, {"SCE(D=1,SCD=0)", "SCE(D=0,SCD=1)"})
        self.assertEqual({label for _, pin, label, *_ in self.point_runs if pin == "SCD"},
                         {"SCD"})
        # Three pins, two edges, three points, and SCE twice
        self.assertEqual(len(self.point_runs), 24)
        self.assertEqual(sorted({related for _, related, _, _ in self.delay_runs}),
                         ["CLK", "RESET_B", "SET_B"])
        self.assertEqual(len(self.delay_runs), 9)

    def test_bounds_in_both_state_orders(self):
        # The larger SCE state answers OpenSTA plus 5 ps or 5.001 ps, the
        # first state in one run and the second in the other. The clear and
        # preset delays are 150 ps and more, so 5 % of the direct value is
        # above the 2 ps floor: 1.0526 and 0.9524 times OpenSTA's value are
        # inside it, 1.0527 and 0.9523 times just past it.
        inside = {("RESET_B", "Q", "cell_fall"): D("1.0526"),
                  ("SET_B", "Q", "cell_rise"): D("0.9524")}
        status, lines, text = self.record(self.answers(0, {"setup": D("3")}, inside))
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "40 arcs, 0 missed")
        self.assertIn(f"PASS {SCE_SETUP_RISE} min_dq +5.000 ps bound 5.000", lines)
        self.assertIn(f"PASS {RESET_Q}/cell_fall delay +4.998 % bound 5.000", lines)
        self.assertIn(f"PASS {SET_Q}/cell_rise delay -4.998 % bound 5.000", lines)
        status, lines = run_check([SCAN_NOTES, SCAN_PUSHOUT], record=text)
        self.assertEqual(status, 0, lines)

        past = {("RESET_B", "Q", "cell_fall"): D("1.0527"),
                ("SET_B", "Q", "cell_rise"): D("0.9523"),
                ("SET_B", "Q_N", "cell_fall"): D("0.9523")}
        status, lines, text = self.record(self.answers(1, {"setup": D("3.001")}, past))
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 5 missed")
        missed = [line for line in lines if line.startswith("MISS ")]
        setups = [line for line in missed if "/SCE/" in line]
        self.assertEqual(len(setups), 2, missed)
        self.assertTrue(all("/setup_rising/" in line and " min_dq +5.001 ps " in line
                            and "SCE(D=1,SCD=0)" in line and "SCE(D=0,SCD=1)" in line
                            for line in setups), setups)
        for arc, table, error in ((RESET_Q, "cell_fall", "+5.007"),
                                  (SET_Q, "cell_rise", "-5.009"),
                                  (SET_Q_N, "cell_fall", "-5.009")):
            self.assertTrue(any(line.startswith(f"MISS {arc}/{table} delay {error} % ")
                                and "slowest CLK=0 data=1" in line for line in missed), missed)

    def changed_answer(self, answers, prefix, old, new):
        key = next(key for key in sorted(answers) if key.startswith(prefix))
        self.assertIn(old, answers[key]["stdout"])
        answers[key]["stdout"] = answers[key]["stdout"].replace(old, new, 1)

    def test_failed_state_and_async_output_without_state(self):
        # Every run of the second SCE state fails, and one SET_B run prints
        # no slowest state for Q_N
        answers = self.answers()
        for key in answers:
            if "SCE(D=0,SCD=1)" in key:
                answers[key] = {"stdout": "", "status": 1}
        self.changed_answer(answers, "delay case_sdff SET_B ",
                            "Q_N_slowest_state = CLK=0 data=1\n", "")
        status, lines, text = self.record(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 12 missed")
        missed = [line for line in lines if line.startswith("MISS ")]
        scan_enable = [line for line in missed if line.startswith("MISS case_sdff/SCE/")]
        self.assertEqual(len(scan_enable), 8, missed)
        self.assertTrue(all("SCE(D=0,SCD=1): slipcq exit 1" in line for line in scan_enable))
        set_pin = [line for line in missed if "/SET_B/" in line]
        self.assertEqual(len(set_pin), 4, missed)
        self.assertTrue(all("no Q_N_slowest_state" in line for line in set_pin), set_pin)

    def test_flagged_state_and_garbled_async_value(self):
        answers = self.answers(larger=1)
        cell, pin, label, edge, data, clock = next(run for run in self.point_runs
                                                   if run[2] == "SCE(D=1,SCD=0)")
        key = f"point {cell} {label} {edge} {data} {clock}"
        answers[key]["stdout"] = answers[key]["stdout"].replace(
            "\nhold_at_window_end = 0", "\nhold_at_window_end = 1")
        self.changed_answer(answers, "delay case_sdff RESET_B ", "Q_cell_fall_ps = ",
                            "Q_cell_fall_ps = x")
        status, lines, text = self.record(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 5 missed")
        self.assertTrue(any(line.startswith(f"MISS case_sdff/SCE/CLK/hold_rising/{edge}_"
                                            "constraint glitch")
                            and "SCE(D=1,SCD=0): hold search at window end" in line
                            for line in lines), lines)
        reset_pin = [line for line in lines if line.startswith("MISS ") and "/RESET_B/" in line]
        self.assertEqual(len(reset_pin), 4, lines)
        self.assertTrue(all("is not a number" in line for line in reset_pin), reset_pin)

    def test_missing_or_garbled_description_misses_every_row(self):
        good = (CELLS / "case_sdff.toml").read_text()
        cases = {
            "missing": None,
            "state of an unconstrained pin": good.replace('pin  = "SCD"', 'pin  = "SCX"'),
            "state level": good.replace("side = { D = 1, SCD = 0 }", "side = { D = 2, SCD = 0 }"),
            "same state twice": good.replace("side = { D = 0, SCD = 1 }",
                                             "side = { SCD = 0, D = 1 }"),
            "clear": good.replace('clear             = "!RESET_B"',
                                  'clear             = "!RESET_B & !SCE"'),
        }
        for what, description in cases.items():
            with self.subTest(what=what), tempfile.TemporaryDirectory() as folder:
                if description is not None:
                    (Path(folder) / "case_sdff.toml").write_text(description)
                answers = self.answers()
                with contextlib.redirect_stdout(io.StringIO()):
                    status, lines, text = self.run_record_in(answers, folder)
                self.assertEqual(status, 1)
                self.assertEqual(lines[-1], "40 arcs, 40 missed")

    def run_record_in(self, answers, cells):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            fake = folder / "slipcq"
            fake.write_text(f"#!{sys.executable}\n" + FAKE_SLIPCQ)
            fake.chmod(0o755)
            (folder / "answers.json").write_text(json.dumps(answers))
            out = io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
                status = arc_record.main(["record", "--slipcq", str(fake),
                                          "--liberty", str(SCAN_NOTES), str(SCAN_PUSHOUT),
                                          "--work", str(folder / "work"), "--jobs", "2",
                                          "--out", str(folder / "record.tsv"),
                                          "--cells", str(cells), "--corner", str(CASE_CORNER)])
            record = folder / "record.tsv"
            text = record.read_text() if record.exists() else None
            return status, out.getvalue().splitlines(), text

    def test_wrong_type_and_wrong_edge(self):
        # RESET_B to Q_N typed clear has no direct run, and SET_B to Q with
        # the wrong sense makes OpenSTA's SET_B arcs start on the rising edge
        set_q = ('related_pin : "SET_B";\n        timing_type : preset;\n'
                 '        timing_sense : negative_unate;')
        libraries = []
        with tempfile.TemporaryDirectory() as folder:
            for path in (SCAN_NOTES, SCAN_PUSHOUT):
                changed = edited(path.read_text(), RESET_Q_N_GROUP, RESET_Q_N_GROUP.replace(
                    "timing_type : preset", "timing_type : clear"))
                changed = edited(changed, set_q, set_q.replace("negative", "positive"))
                libraries.append(Path(folder) / path.name)
                libraries[-1].write_text(changed)
            status, lines, text = self.record(self.answers(), libraries)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 6 missed")
        for table in ("cell_rise", "rise_transition"):
            self.assertIn(f"MISS case_sdff/Q_N/RESET_B/clear/{table} delay - % bound - "
                          "(RESET_B to Q_N is a preset arc, because Q_N rises when RESET_B "
                          "asserts)", lines)
        set_pin = [line for line in lines if line.startswith("MISS ") and "/SET_B/" in line]
        self.assertEqual(len(set_pin), 4, lines)
        self.assertTrue(all("arc from SET_B to Q starts on its rise edge" in line
                            for line in set_pin), set_pin)


class StateGroupRecordTest(unittest.TestCase):
    """Record on the when case, where OpenSTA checks the larger of SCE's two
    state groups and the direct value is the larger state."""

    OFFSETS     = ScanRecordTest.OFFSETS
    DELAY_SCALE = ScanRecordTest.DELAY_SCALE
    STATE_GAP   = ScanRecordTest.STATE_GAP
    LIBRARIES   = (WHEN_NOTES, WHEN_PUSHOUT)

    setUpClass = ScanRecordTest.__dict__["setUpClass"]
    answers    = ScanRecordTest.answers
    record     = ScanRecordTest.record
    run_record = RecordTest.run_record

    def test_larger_state_in_both_orders(self):
        status, lines, text = self.record(self.answers(0, {"setup": D("3")}))
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "40 arcs, 0 missed")
        self.assertIn(f"PASS {SCE_SETUP_RISE} min_dq +5.000 ps bound 5.000", lines)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.tsv"
            path.write_text(text)
            rows = arc_record.read_record(path)
        table = next(table for table in self.libraries[0].tables if table.arc == SCE_SETUP_RISE)
        self.assertEqual(rows[(SCE_SETUP_RISE, "min_dq")].hash, table.hash)
        status, lines = run_check(self.LIBRARIES, record=text)
        self.assertEqual(status, 0, lines)

        status, lines, text = self.record(self.answers(1, {"setup": D("3.001")}))
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "40 arcs, 2 missed")
        self.assertTrue(all("/SCE/CLK/setup_rising/" in line and " min_dq +5.001 ps " in line
                            for line in lines if line.startswith("MISS ")), lines)


class LatchRecordTest(unittest.TestCase):
    """Record on the latch case. The checks are setup_falling and
    hold_falling of D against GATE, and the delay rows come from slipcq
    delay --related D and --related GATE."""

    OFFSETS = RecordTest.OFFSETS
    DELAY_SCALE = D("1.02")

    @classmethod
    def setUpClass(cls):
        cls.libraries = libraries_of(LATCH_NOTES, LATCH_PUSHOUT)
        cls.cell = unseen.read_cell("case_latch", CELLS)
        cls.plan, cls.jobs = arc_record.plan_rows(arc_record.written_arcs(cls.libraries),
                                                  {"case_latch": cls.cell})
        cls.point_runs = sorted(cls.plan.point_runs)
        cls.delay_runs = sorted(cls.plan.delay_runs)
        pairs = sorted({(data, clock) for *_, data, clock in cls.point_runs})
        with tempfile.TemporaryDirectory() as folder:
            cls.constraints = {
                library.kind: dict(zip(pairs, unseen.sta_constraints(
                    library.path, cls.cell, "D",
                    [unseen.ConstraintPoint("case_latch", "D", data, clock, None)
                     for data, clock in pairs], Path(folder), f"c_{library.kind}")))
                for library in cls.libraries}
            cls.delays = {}
            for related in ("D", "GATE"):
                loads = [(slew, load) for _, mine, slew, load in cls.delay_runs if mine == related]
                cls.delays[related] = dict(zip(loads, unseen.sta_delays(
                    LATCH_NOTES, cls.cell, ("Q",),
                    [unseen.DelayPoint("case_latch", related, slew, load) for slew, load in loads],
                    Path(folder), f"d_{related}", related)))

    def answers(self, extra=None, scales=None):
        """OpenSTA's values plus the offsets, and any extra by (search, point);
        delays times DELAY_SCALE, or their own scale by (related pin,
        quantity, point). Points are given as text, such as "0.01,0.035"."""
        extra = extra or {}
        scales = scales or {}
        found = {}
        for cell, pin, label, edge, data, clock in self.point_runs:
            point = f"{data},{clock}"
            text = f"data_slew_ns = {data}\nclock_slew_ns = {clock}\nedge = {edge}\n"
            for search, kind, check in (("setup", "notes", "setup"), ("hold", "notes", "hold"),
                                        ("pushout_setup", "pushout", "setup"),
                                        ("pushout_hold", "pushout", "hold")):
                value = (self.constraints[kind][(data, clock)][f"{check}_{edge}"]
                         + self.OFFSETS[search] + extra.get((search, point), 0))
                text += (f"{search}_ps = {value}\n{search}_ok = 1\n"
                         f"{search}_at_window_end = 0\n")
            found[f"point {cell} {label} {edge} {data} {clock}"] = text
        for cell, related, slew, load in self.delay_runs:
            point = f"{slew},{load}"
            values = self.delays[related][(slew, load)]
            found[f"delay {cell} {related} {slew} {load} Q"] = "".join(
                f"Q_{quantity}_ps = "
                f"{values[('Q', quantity)] * scales.get((related, quantity, point), self.DELAY_SCALE)}\n"
                for quantity in unseen.DELAY_QUANTITIES)
        return {key: {"stdout": text, "status": 0} for key, text in found.items()}

    def record(self, answers, libraries=(LATCH_NOTES, LATCH_PUSHOUT), cells=CELLS):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            fake = folder / "slipcq"
            fake.write_text(f"#!{sys.executable}\n" + FAKE_SLIPCQ)
            fake.chmod(0o755)
            (folder / "answers.json").write_text(json.dumps(answers))
            out = io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
                status = arc_record.main(["record", "--slipcq", str(fake),
                                          "--liberty", *map(str, libraries),
                                          "--work", str(folder / "work"), "--jobs", "2",
                                          "--out", str(folder / "record.tsv"),
                                          "--cells", str(cells), "--corner", str(CASE_CORNER)])
            record = folder / "record.tsv"
            text = record.read_text() if record.exists() else None
            return status, out.getvalue().splitlines(), text

    def test_runs_and_queries(self):
        self.assertFalse(any(job.problems for job in self.jobs))
        self.assertEqual({(pin, label, edge) for _, pin, label, edge, _, _ in self.point_runs},
                         {("D", "D", "rise"), ("D", "D", "fall")})
        self.assertEqual(len(self.point_runs), 6)
        self.assertEqual(sorted({related for _, related, _, _ in self.delay_runs}),
                         ["D", "GATE"])
        self.assertEqual(len(self.delay_runs), 6)
        for kind in ("arc_latch_typ_notes", "arc_latch_typ_pushout"):
            checks, pairs = self.plan.constraint_queries[(kind, "case_latch", "D")]
            self.assertEqual(sorted(checks), sorted(unseen.CHECK_NAMES))
            self.assertEqual(len(pairs), 3)
            for related in ("D", "GATE"):
                outputs, pairs = self.plan.delay_queries[(kind, "case_latch", related)]
                self.assertEqual((outputs, len(pairs)), (["Q"], 3))

    def test_record_passes_and_checks(self):
        status, lines, text = self.record(self.answers())
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "16 arcs, 0 missed")
        self.assertIn(f"PASS {LATCH_SETUP_RISE} min_dq +2.000 ps bound 5.000", lines)
        self.assertIn(f"PASS {LATCH_HOLD_FALL} pushout -1.000 ps bound 5.000", lines)
        self.assertTrue(any(line.startswith(f"PASS {THROUGH}/cell_rise delay +1.961 % ")
                            for line in lines), lines)
        self.assertTrue(any(line.startswith(f"PASS {ENABLE}/fall_transition delay +1.961 % ")
                            for line in lines), lines)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.tsv"
            path.write_text(text)
            rows = arc_record.read_record(path)
        self.assertEqual(rows[(LATCH_SETUP_RISE, "min_dq")].points,
                         "0.025,0.02;0.01,0.035;0.12,0.175")
        self.assertEqual(rows[(f"{THROUGH}/cell_fall", "delay")].points,
                         "0.03,0.001;0.01,0.0055;0.15,0.055")
        status, lines = run_check([LATCH_NOTES, LATCH_PUSHOUT], record=text)
        self.assertEqual(status, 0, lines)

    def test_worst_point_in_both_orders(self):
        # The row's first and last points each carry the larger error once,
        # the middle one 2 ps and 1.961 %
        for first, last, first_scale, last_scale in ((D("-2.5"), D("1.5"), D("1.049"), D("1.01")),
                                                     (D("-0.5"), D("-2.5"), D("1.01"), D("1.049"))):
            extra = {("setup", "0.025,0.02"): first - self.OFFSETS["setup"],
                     ("setup", "0.12,0.175"): last - self.OFFSETS["setup"]}
            scales = {("D", "cell_rise", "0.03,0.001"): first_scale,
                      ("D", "cell_rise", "0.15,0.055"): last_scale}
            with self.subTest(first=first, last=last):
                status, lines, text = self.record(self.answers(extra, scales))
                self.assertEqual(status, 0, lines)
                self.assertIn(f"PASS {LATCH_SETUP_RISE} min_dq -2.500 ps bound 5.000", lines)
                self.assertTrue(any(line.startswith(f"PASS {THROUGH}/cell_rise delay +4.672 % ")
                                    for line in lines), lines)

    def test_past_bound_misses(self):
        extra = {("hold", "0.01,0.035"): D("8.001")}
        scales = {("GATE", "cell_fall", "0.15,0.055"): D("0.9523")}
        status, lines, text = self.record(self.answers(extra, scales))
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "16 arcs, 3 missed")
        missed = [line for line in lines if line.startswith("MISS ")]
        for edge in ("rise", "fall"):
            self.assertTrue(any(line.startswith(f"MISS case_latch/D/GATE/hold_falling/{edge}_"
                                                "constraint glitch +5.001 ps ")
                                and "at 0.01,0.035" in line for line in missed), missed)
        self.assertTrue(any(line.startswith(f"MISS {ENABLE}/cell_fall delay -5.009 % ")
                            for line in missed), missed)

    def test_garbled_or_missing_latch_answer_misses(self):
        answers = self.answers()
        through = next(key for key in sorted(answers) if key.startswith("delay case_latch D "))
        answers[through]["stdout"] = answers[through]["stdout"].replace(
            "Q_cell_rise_ps = ", "Q_cell_rise_ps = x")
        enable = next(key for key in sorted(answers) if key.startswith("delay case_latch GATE "))
        answers[enable]["stdout"] = "".join(
            line + "\n" for line in answers[enable]["stdout"].splitlines()
            if not line.startswith("Q_fall_transition_ps"))
        falling = next(key for key in sorted(answers) if key.startswith("point case_latch D fall "))
        answers[falling] = {"stdout": "", "status": 1}
        status, lines, text = self.record(answers)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "16 arcs, 12 missed")
        missed = [line for line in lines if line.startswith("MISS ")]
        self.assertEqual(sum(f"MISS {THROUGH}/" in line and "is not a number" in line
                             for line in missed), 4)
        self.assertEqual(sum(f"MISS {ENABLE}/" in line and "no Q_fall_transition_ps" in line
                             for line in missed), 4)
        self.assertEqual(sum("/fall_constraint " in line and "slipcq exit 1" in line
                             for line in missed), 4)

    def test_missing_or_garbled_description_misses_every_row(self):
        good = (CELLS / "case_latch.toml").read_text()
        cases = {
            "missing": None,
            "enable": good.replace('enable        = "GATE"', 'enable        = "D"'),
            "clock_edge": good.replace('clock_edge  = "fall"\n', ""),
        }
        for what, description in cases.items():
            with self.subTest(what=what), tempfile.TemporaryDirectory() as folder:
                if description is not None:
                    (Path(folder) / "case_latch.toml").write_text(description)
                status, lines, text = self.record(self.answers(), cells=folder)
                self.assertEqual(status, 1)
                self.assertEqual(lines[-1], "16 arcs, 16 missed")

    def test_types_that_do_not_fit_the_cell_miss(self):
        # A latch check typed as a flip-flop's, and a D-to-Q arc on a cell
        # whose description holds no latch
        libraries = []
        with tempfile.TemporaryDirectory() as folder:
            for path in (LATCH_NOTES, LATCH_PUSHOUT):
                changed = edited(path.read_text(), "timing_type : hold_falling;",
                                 "timing_type : hold_rising;")
                libraries.append(Path(folder) / path.name)
                libraries[-1].write_text(changed)
            status, lines, text = self.record(self.answers(), libraries)
        self.assertEqual(status, 1)
        self.assertEqual(lines[-1], "16 arcs, 4 missed")
        self.assertIn("MISS case_latch/D/GATE/hold_rising/rise_constraint glitch - ps bound - "
                      "(case_latch captures on the fall edge of GATE, so its checks are "
                      "setup_falling and hold_falling, not hold_rising)", lines)

        flop = unseen.read_cell("case_dff", CELLS)
        table = arc_record.Table(None, "case_dff", "Q", "D", "combinational", "cell_rise", 1)
        self.assertEqual(arc_record.direct_support(table, {"case_dff": flop}),
                         "case_dff is not a latch, so it has no combinational arc")
        table = arc_record.Table(None, "case_latch", "Q", "GATE", "combinational", "cell_rise", 1)
        self.assertEqual(arc_record.direct_support(table, {"case_latch": self.cell}),
                         "Q of case_latch does not follow GATE through the open latch")
        table = arc_record.Table(None, "case_dff", "D", "CLK", "setup_falling",
                                 "rise_constraint", 1)
        self.assertEqual(arc_record.direct_support(table, {"case_dff": flop}),
                         "case_dff captures on the rise edge of CLK, so its checks are "
                         "setup_rising and hold_rising, not setup_falling")


def main():
    return run_tests(sys.modules[__name__])


if __name__ == "__main__":
    sys.exit(main())
