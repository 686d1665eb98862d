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

ROOT   = Path(__file__).resolve().parents[2]
SAMPLE = ROOT / "lib" / "sample" / "slipcq_sg13g2_typ_1p20V_25C_notes.lib"

CELL        = "sg13g2_dfrbp_1"
FF_GROUP_RE = re.compile(r"\n[ \t]*ff[ \t]*\([^)]*\)[ \t]*\{[^}]*\}")

DESIGN_FLOPS = 5   # synth/counter.v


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
        unmapped, mapped = mapping.count_mapped(report(DESIGN_FLOPS - 1, 1), mapping.TOP)
        self.assertEqual((unmapped, mapped), (1, DESIGN_FLOPS - 1))
        self.assertFalse(mapping.judge(DESIGN_FLOPS, unmapped, mapped))

    def test_zero_unmapped_flops_pass(self):
        unmapped, mapped = mapping.count_mapped(report(DESIGN_FLOPS, 0), mapping.TOP)
        self.assertEqual((unmapped, mapped), (0, DESIGN_FLOPS))
        self.assertTrue(mapping.judge(DESIGN_FLOPS, unmapped, mapped))

    def test_one_flop_short_fails(self):
        unmapped, mapped = mapping.count_mapped(report(DESIGN_FLOPS - 1, 0), mapping.TOP)
        self.assertFalse(mapping.judge(DESIGN_FLOPS, unmapped, mapped))

    def test_coarse_flop_counts_its_width(self):
        netlist = json.loads(report(0, 0))
        netlist["modules"][mapping.TOP]["cells"]["count"] = {
            "type": "$adff",
            "parameters": {"WIDTH": "00000000000000000000000000000100"},
            "connections": {}}
        self.assertEqual(mapping.count_mapped(json.dumps(netlist), mapping.TOP), (4, 0))
        self.assertEqual(mapping.count_generic(json.dumps(netlist), mapping.TOP), 4)

    def test_latch_counts_as_unmapped(self):
        unmapped, _ = mapping.count_mapped(report(DESIGN_FLOPS, 0, ("$_DLATCH_P_",)),
                                           mapping.TOP)
        self.assertEqual(unmapped, 1)

    def test_design_without_flops_fails(self):
        with self.assertRaises(mapping.GateError):
            mapping.judge(0, 0, 0)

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
# Yosys runs
# ----------------------------------------------------------------------------
class GateTest(unittest.TestCase):

    def run_gate(self, *arguments):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            status = mapping.main([str(argument) for argument in arguments])
        return status, out.getvalue().splitlines()

    def sample_text(self):
        self.assertTrue(SAMPLE.is_file(), f"{SAMPLE.relative_to(ROOT)} not found")
        return SAMPLE.read_text()

    def test_sample_library_passes(self):
        self.sample_text()
        status, lines = self.run_gate(SAMPLE)
        self.assertEqual(status, 0)
        self.assertEqual(lines, [f"PASS mapping {SAMPLE} unmapped=0 mapped={DESIGN_FLOPS}",
                                 "1 passed, 0 failed"])

    def test_library_without_ff_group_fails(self):
        text, removed = FF_GROUP_RE.subn("", self.sample_text())
        self.assertGreater(removed, 0)
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "no_ff.lib"
            liberty.write_text(text)
            status, lines = self.run_gate(liberty)
        self.assertNotEqual(status, 0)
        self.assertTrue(lines[0].startswith(f"FAIL mapping {liberty} "))
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_garbled_library_fails(self):
        text = self.sample_text()
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "garbled.lib"
            liberty.write_text(text[: len(text) // 2])
            status, lines = self.run_gate(liberty)
        self.assertNotEqual(status, 0)
        self.assertTrue(lines[0].startswith("FAIL mapping "))
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_missing_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(Path(folder) / "absent.lib")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_one_missing_library_fails_run(self):
        self.sample_text()
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(SAMPLE, Path(folder) / "absent.lib")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "1 passed, 1 failed")

    def test_missing_yosys_fails(self):
        self.sample_text()
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(SAMPLE, "--yosys", Path(folder) / "absent")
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
