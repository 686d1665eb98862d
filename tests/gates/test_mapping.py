#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_mapping.py -- counting and run tests of the mapping gate
# ----------------------------------------------------------------------------
import contextlib
import io
import json
import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import mapping  # noqa: E402
from gate_common import run_tests  # noqa: E402

ROOT   = Path(__file__).resolve().parents[2]
SAMPLE = ROOT / "lib" / "sample" / "slipcq_sg13g2_typ_1p20V_25C_notes.lib"

CELL        = "sg13g2_dfrbp_1"
CLONE       = "sg13g2_dfrbp_2"
FF_GROUP_RE = re.compile(r"\n[ \t]*ff[ \t]*\([^)]*\)[ \t]*\{[^}]*\}")

DESIGN_FLOPS = 5   # synth/counter.v


def group_span(text, head):
    """Start and end of the group whose line begins with head"""
    start = text.index(head)
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return start, index + 1
    raise ValueError(f"group '{head}' is not closed")


def with_clone(text, change=lambda cell: cell):
    """The library with a copy of its flip-flop named CLONE after it, the
    copy passed through change"""
    start, end = group_span(text, f"  cell ({CELL})")
    clone = text[start:end].replace(f"cell ({CELL})", f"cell ({CLONE})")
    return text[:end] + "\n" + change(clone) + text[end:]


def without_group(text, head):
    start, end = group_span(text, head)
    return text[:start] + text[end:]


def one_flop(text):
    """The library header with CELL as its only cell"""
    start, end = group_span(text, f"  cell ({CELL})")
    return text[:text.index("\n  cell (")] + "\n" + text[start:end] + "\n}\n"


# ----------------------------------------------------------------------------
# Netlist reports
# ----------------------------------------------------------------------------
def gate_cell(kind):
    return {"type": kind, "parameters": {}, "connections": {}}


def report(library_cells, generic_flops, extra=()):
    cells = {}
    for index in range(library_cells):
        cells[f"count_reg_{index}"] = gate_cell(CELL)
    for index in range(generic_flops):
        cells[f"left_reg_{index}"] = gate_cell("$_DFF_PN0_")
    for index, kind in enumerate(("$_XOR_", "$_ANDNOT_", "$_MUX_", "$_NOT_") + tuple(extra)):
        cells[f"logic_{index}"] = gate_cell(kind)
    modules = {
        mapping.TOP: {"attributes": {"top": "00000000000000000000000000000001"},
                      "ports": {}, "cells": cells, "netnames": {}},
        CELL: {"attributes": {"blackbox": "00000000000000000000000000000001"},
               "ports": {}, "cells": {}, "netnames": {}},
    }
    return json.dumps({"creator": "Yosys", "modules": modules})


class CountTest(unittest.TestCase):

    def test_one_unmapped_flop_fails(self):
        unmapped, instances = mapping.count_mapped(report(DESIGN_FLOPS - 1, 1), mapping.TOP)
        self.assertEqual((unmapped, instances), (1, {CELL: DESIGN_FLOPS - 1}))
        self.assertFalse(mapping.judge(DESIGN_FLOPS, unmapped, instances, CELL))

    def test_zero_unmapped_flops_pass(self):
        unmapped, instances = mapping.count_mapped(report(DESIGN_FLOPS, 0), mapping.TOP)
        self.assertEqual((unmapped, instances), (0, {CELL: DESIGN_FLOPS}))
        self.assertTrue(mapping.judge(DESIGN_FLOPS, unmapped, instances, CELL))

    def test_one_flop_short_fails(self):
        unmapped, instances = mapping.count_mapped(report(DESIGN_FLOPS - 1, 0), mapping.TOP)
        self.assertFalse(mapping.judge(DESIGN_FLOPS, unmapped, instances, CELL))

    def test_flops_on_another_cell_fail(self):
        self.assertFalse(mapping.judge(DESIGN_FLOPS, 0, {CLONE: DESIGN_FLOPS}, CELL))
        self.assertFalse(mapping.judge(DESIGN_FLOPS, 0, {CELL: DESIGN_FLOPS - 1, CLONE: 1},
                                       CELL))
        self.assertFalse(mapping.judge(DESIGN_FLOPS, 0, {CELL: DESIGN_FLOPS, CLONE: 1}, CELL))
        self.assertFalse(mapping.judge(DESIGN_FLOPS, 0, {}, CELL))

    def test_coarse_flop_counts_its_width(self):
        netlist = json.loads(report(0, 0))
        netlist["modules"][mapping.TOP]["cells"]["count"] = {
            "type": "$adff",
            "parameters": {"WIDTH": "00000000000000000000000000000100"},
            "connections": {}}
        self.assertEqual(mapping.count_mapped(json.dumps(netlist), mapping.TOP), (4, {}))
        self.assertEqual(mapping.count_generic(json.dumps(netlist), mapping.TOP), 4)

    def test_latch_counts_as_unmapped(self):
        unmapped, _ = mapping.count_mapped(report(DESIGN_FLOPS, 0, ("$_DLATCH_P_",)),
                                           mapping.TOP)
        self.assertEqual(unmapped, 1)

    def test_design_without_flops_fails(self):
        with self.assertRaises(mapping.GateError):
            mapping.judge(0, 0, {}, CELL)

    def test_garbled_report_fails(self):
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(report(DESIGN_FLOPS, 0)[:-40], mapping.TOP)

    def test_report_without_top_fails(self):
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(report(DESIGN_FLOPS, 0), "other_top")

    def test_report_without_library_cells_fails(self):
        netlist = json.loads(report(DESIGN_FLOPS, 0))
        del netlist["modules"][CELL]
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(json.dumps(netlist), mapping.TOP)

    def test_unknown_cell_type_fails(self):
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(report(DESIGN_FLOPS, 0, ("$_AOI3_",)), mapping.TOP)

    def test_garbled_width_fails(self):
        netlist = json.loads(report(0, 0))
        netlist["modules"][mapping.TOP]["cells"]["count"] = {
            "type": "$dff", "parameters": {"WIDTH": "four"}, "connections": {}}
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(json.dumps(netlist), mapping.TOP)


# ----------------------------------------------------------------------------
# Liberty cells
# ----------------------------------------------------------------------------
LIBRARY = """\
/* cells of a test library */
library (test) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (flop) {
    pin (CLK) { direction : input; clock : true; }
    pin (Q) { direction : output; function : "IQ"; }
    ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; }
  }
  cell (latch) {
    pin (GATE) { direction : input; clock : true; }
    latch (IQ,IQN) { enable : "GATE"; data_in : "D"; }
  }
  cell (gate) {
    clock_gating_integrated_cell : "latch_posedge";
    pin (CLK) { direction : input; clock : true; }
    statetable ("CLK GATE", "IQ") { table : "L L : - : L"; }
  }
  cell (buffer) {
    pin (A) { direction : input; }
  }
}
"""


class LibertyTest(unittest.TestCase):

    def test_cells_with_an_ff_group(self):
        self.assertEqual(mapping.flip_flop_cells(LIBRARY), (["flop"], {}))

    def test_clocked_cell_without_ff_group_is_broken(self):
        text = LIBRARY.replace('ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; }', "")
        cells, broken = mapping.flip_flop_cells(text)
        self.assertEqual(cells, [])
        self.assertEqual(list(broken), ["flop"])

    def test_sample_library_holds_the_first_flip_flop(self):
        cells, broken = mapping.flip_flop_cells(SAMPLE.read_text())
        self.assertIn(CELL, cells)
        self.assertEqual(broken, {})

    def test_garbled_libraries_fail(self):
        cases = {
            "unclosed":    LIBRARY[:-3],
            "extra brace": LIBRARY + "}\n",
            "no ';'":      LIBRARY.replace('time_unit : "1ns";', 'time_unit : "1ns"'),
            "no ')'":      LIBRARY.replace("cell (buffer)", "cell (buffer"),
            "string":      LIBRARY.replace('"1ns"', '"1ns'),
            "comment":     LIBRARY.replace("/* cells", "/ * cells"),
            "two":         LIBRARY + LIBRARY,
            "empty":       "",
        }
        for name, text in cases.items():
            with self.subTest(name=name), self.assertRaises(mapping.GateError):
                mapping.flip_flop_cells(text)


# ----------------------------------------------------------------------------
# Yosys runs
# ----------------------------------------------------------------------------
class GateTest(unittest.TestCase):

    def run_gate(self, *arguments):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            status = mapping.main([str(argument) for argument in arguments])
        return status, out.getvalue().splitlines()

    def sample_text(self):
        """The committed sample cut down to CELL"""
        self.assertTrue(SAMPLE.is_file(), f"{SAMPLE.relative_to(ROOT)} not found")
        return one_flop(SAMPLE.read_text())

    def run_text(self, text):
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "test.lib"
            liberty.write_text(text)
            status, lines = self.run_gate(liberty)
        return status, [line.replace(str(liberty), "LIB") for line in lines]

    def test_library_with_one_flip_flop_passes(self):
        status, lines = self.run_text(self.sample_text())
        self.assertEqual(status, 0)
        self.assertEqual(lines, [f"PASS mapping LIB {CELL} unmapped=0 mapped={DESIGN_FLOPS}",
                                 "1 passed, 0 failed"])

    def test_committed_sample_passes(self):
        self.sample_text()
        status, lines = self.run_gate(SAMPLE)
        self.assertEqual(status, 0)
        self.assertIn(f"PASS mapping {SAMPLE} {CELL} unmapped=0 mapped={DESIGN_FLOPS}", lines)

    def test_each_flip_flop_is_mapped_alone(self):
        status, lines = self.run_text(with_clone(self.sample_text()))
        self.assertEqual(status, 0)
        self.assertEqual(lines, [f"PASS mapping LIB {CELL} unmapped=0 mapped={DESIGN_FLOPS}",
                                 f"PASS mapping LIB {CLONE} unmapped=0 mapped={DESIGN_FLOPS}",
                                 "2 passed, 0 failed"])

    def test_cell_without_its_ff_group_fails(self):
        status, lines = self.run_text(with_clone(self.sample_text(),
                                                 lambda cell: FF_GROUP_RE.sub("", cell)))
        self.assertNotEqual(status, 0)
        self.assertIn(f"FAIL mapping LIB {CLONE} unmapped=- mapped=-", lines)
        self.assertIn(f"PASS mapping LIB {CELL} unmapped=0 mapped={DESIGN_FLOPS}", lines)
        self.assertEqual(lines[-1], "1 passed, 1 failed")

    def test_cell_without_its_clear_pin_fails(self):
        change = lambda cell: without_group(cell, "    pin (RESET_B)")
        status, lines = self.run_text(with_clone(self.sample_text(), change))
        self.assertNotEqual(status, 0)
        self.assertIn(f"FAIL mapping LIB {CLONE} unmapped=- mapped=-", lines)
        self.assertIn(f"PASS mapping LIB {CELL} unmapped=0 mapped={DESIGN_FLOPS}", lines)
        self.assertEqual(lines[-1], "1 passed, 1 failed")

    def test_first_cell_without_its_clock_pin_fails(self):
        change = lambda text: without_group(text, "    pin (CLK)")
        start, end = group_span(self.sample_text(), f"  cell ({CELL})")
        text = with_clone(self.sample_text())
        text = text[:start] + change(text[start:end]) + text[end:]
        status, lines = self.run_text(text)
        self.assertNotEqual(status, 0)
        self.assertIn(f"FAIL mapping LIB {CELL} unmapped=- mapped=-", lines)
        self.assertIn(f"PASS mapping LIB {CLONE} unmapped=0 mapped={DESIGN_FLOPS}", lines)

    def test_library_without_ff_group_fails(self):
        text, removed = FF_GROUP_RE.subn("", self.sample_text())
        self.assertEqual(removed, 1)
        status, lines = self.run_text(text)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, [f"FAIL mapping LIB {CELL} unmapped=- mapped=-",
                                 "0 passed, 1 failed"])

    def test_library_without_flip_flops_fails(self):
        start, end = group_span(self.sample_text(), f"  cell ({CELL})")
        status, lines = self.run_text(self.sample_text()[:start] + self.sample_text()[end:])
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, ["FAIL mapping LIB - unmapped=- mapped=-", "0 passed, 1 failed"])

    def test_garbled_library_fails(self):
        text = self.sample_text()
        status, lines = self.run_text(text[: len(text) // 2])
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, ["FAIL mapping LIB - unmapped=- mapped=-", "0 passed, 1 failed"])

    def test_missing_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(Path(folder) / "absent.lib")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_one_missing_library_fails_run(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "test.lib"
            liberty.write_text(self.sample_text())
            status, lines = self.run_gate(liberty, Path(folder) / "absent.lib")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "1 passed, 1 failed")

    def test_missing_yosys_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "test.lib"
            liberty.write_text(self.sample_text())
            status, lines = self.run_gate(liberty, "--yosys", Path(folder) / "absent")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")


def main():
    return run_tests(sys.modules[__name__])


if __name__ == "__main__":
    sys.exit(main())
