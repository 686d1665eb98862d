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

ROOT      = Path(__file__).resolve().parents[2]
SAMPLE    = ROOT / "lib" / "sample" / "slipcq_sg13g2_typ_1p20V_25C_notes.lib"
SCAN_FOUR = ROOT / "tests" / "cases" / "mapping" / "scan_four.lib"
LATCH_LIB = ROOT / "tests" / "cases" / "mapping" / "latch.lib"

CELL        = "sg13g2_dfrbp_1"
CLONE       = "sg13g2_dfrbp_2"
SCAN        = "sg13g2_sdfbbp_1"
SCAN_ROW    = f"slipcq:mapping:{SCAN}"
LATCH       = "sg13g2_dlhq_1"
TOP         = "counter"
FF_GROUP_RE    = re.compile(r"\n[ \t]*ff[ \t]*\([^)]*\)[ \t]*\{[^}]*\}")
LATCH_GROUP_RE = re.compile(r"\n[ \t]*latch[ \t]*\([^)]*\)[ \t]*\{[^}]*\}")

DESIGN_FLOPS    = 5   # synth/counter.v
SET_CLEAR_FLOPS = 4   # synth/set_clear.v
LATCH_BITS      = 4   # synth/latch_bank.v

PENDING_HEAD = "# Open items of a test\nslipcq:cell:other   not characterized yet\n"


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


def one_flop(text, cell=CELL):
    """The library header with cell as its only cell"""
    start, end = group_span(text, f"  cell ({cell})")
    return text[:text.index("\n  cell (")] + "\n" + text[start:end] + "\n}\n"


def scan_only(text):
    return one_flop(text, SCAN)


def with_latch(text):
    """The library with the latch of the latch test library as its last
    cell"""
    latch = LATCH_LIB.read_text()
    start, end = group_span(latch, f"  cell ({LATCH})")
    close = text.rstrip().rindex("}")
    return text[:close] + latch[start:end] + "\n}\n"


def left_out_key(folder):
    """Pending key that leaves the latch out of the libraries in folder"""
    return f"{mapping.PENDING_PREFIX}{Path(folder).resolve().as_posix()}/{LATCH}"


def without_test_cell(text):
    return without_group(text, "    test_cell ()")


# ----------------------------------------------------------------------------
# Netlist reports
# ----------------------------------------------------------------------------
BLACKBOX  = {"blackbox": "00000000000000000000000000000001"}
FLOP_PINS = {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output", "Q_N": "output"}
SCAN_PINS = dict(FLOP_PINS, SCD="input", SCE="input", SET_B="input")
LATCH_PINS = {"D": "input", "GATE": "input", "Q": "output"}


def gate_cell(kind, connections=None):
    return {"type": kind, "parameters": {}, "connections": connections or {}}


def library_module(pins):
    ports = {pin: {"direction": direction, "bits": [index + 2]}
             for index, (pin, direction) in enumerate(pins.items())}
    return {"attributes": BLACKBOX, "ports": ports, "cells": {}, "netnames": {}}


def wired(pins, **levels):
    """Connections of an instance, each pin on a net of its own unless given
    a level"""
    return {pin: [levels[pin]] if pin in levels else [index + 10]
            for index, pin in enumerate(pins)}


def report(library_cells, generic_flops, extra=(), scan_cells=()):
    cells = {}
    for index in range(library_cells):
        cells[f"count_reg_{index}"] = gate_cell(CELL, wired(FLOP_PINS))
    for index in range(generic_flops):
        cells[f"left_reg_{index}"] = gate_cell("$_DFF_PN0_")
    for index, connections in enumerate(scan_cells):
        cells[f"scan_reg_{index}"] = gate_cell(SCAN, connections)
    for index, kind in enumerate(("$_XOR_", "$_ANDNOT_", "$_MUX_", "$_NOT_") + tuple(extra)):
        cells[f"logic_{index}"] = gate_cell(kind)
    modules = {
        TOP: {"attributes": {"top": "00000000000000000000000000000001"},
              "ports": {}, "cells": cells, "netnames": {}},
        CELL: library_module(FLOP_PINS),
        SCAN: library_module(SCAN_PINS),
    }
    return json.dumps({"creator": "Yosys", "modules": modules})


class CountTest(unittest.TestCase):

    def test_one_unmapped_flop_fails(self):
        unmapped, instances = mapping.count_mapped(report(DESIGN_FLOPS - 1, 1), TOP)
        self.assertEqual((unmapped, instances), (1, {CELL: DESIGN_FLOPS - 1}))
        self.assertFalse(mapping.judge(DESIGN_FLOPS, unmapped, instances, CELL))

    def test_zero_unmapped_flops_pass(self):
        unmapped, instances = mapping.count_mapped(report(DESIGN_FLOPS, 0), TOP)
        self.assertEqual((unmapped, instances), (0, {CELL: DESIGN_FLOPS}))
        self.assertTrue(mapping.judge(DESIGN_FLOPS, unmapped, instances, CELL))

    def test_one_flop_short_fails(self):
        unmapped, instances = mapping.count_mapped(report(DESIGN_FLOPS - 1, 0), TOP)
        self.assertFalse(mapping.judge(DESIGN_FLOPS, unmapped, instances, CELL))

    def test_flops_on_another_cell_fail(self):
        self.assertFalse(mapping.judge(DESIGN_FLOPS, 0, {CLONE: DESIGN_FLOPS}, CELL))
        self.assertFalse(mapping.judge(DESIGN_FLOPS, 0, {CELL: DESIGN_FLOPS - 1, CLONE: 1},
                                       CELL))
        self.assertFalse(mapping.judge(DESIGN_FLOPS, 0, {CELL: DESIGN_FLOPS, CLONE: 1}, CELL))
        self.assertFalse(mapping.judge(DESIGN_FLOPS, 0, {}, CELL))

    def test_coarse_flop_counts_its_width(self):
        netlist = json.loads(report(0, 0))
        netlist["modules"][TOP]["cells"]["count"] = {
            "type": "$adff",
            "parameters": {"WIDTH": "00000000000000000000000000000100"},
            "connections": {}}
        self.assertEqual(mapping.count_mapped(json.dumps(netlist), TOP), (4, {}))
        self.assertEqual(mapping.count_generic(json.dumps(netlist), TOP), 4)

    def test_latch_counts_as_unmapped(self):
        # A generic latch left beside mapped cells is storage off the library
        unmapped, _ = mapping.count_mapped(report(DESIGN_FLOPS, 0, ("$_DLATCH_P_",)),
                                           TOP)
        self.assertEqual(unmapped, 1)
        self.assertFalse(mapping.judge(DESIGN_FLOPS + 1, unmapped, {CELL: DESIGN_FLOPS}, CELL))

    def test_latches_on_the_latch_cell_pass(self):
        netlist = json.loads(report(0, 0))
        netlist["modules"][LATCH] = library_module(LATCH_PINS)
        cells = netlist["modules"][TOP]["cells"]
        for index in range(LATCH_BITS):
            cells[f"held_reg_{index}"] = gate_cell(LATCH, wired(LATCH_PINS))
        unmapped, instances = mapping.count_mapped(json.dumps(netlist), TOP)
        self.assertEqual((unmapped, instances), (0, {LATCH: LATCH_BITS}))
        self.assertTrue(mapping.judge(LATCH_BITS, unmapped, instances, LATCH))
        self.assertFalse(mapping.judge(LATCH_BITS + 1, unmapped, instances, LATCH))
        self.assertFalse(mapping.judge(LATCH_BITS, unmapped, instances, CELL))

        # One latch left generic
        cells["held_reg_0"] = gate_cell("$_DLATCH_P_")
        unmapped, instances = mapping.count_mapped(json.dumps(netlist), TOP)
        self.assertEqual((unmapped, instances), (1, {LATCH: LATCH_BITS - 1}))
        self.assertFalse(mapping.judge(LATCH_BITS, unmapped, instances, LATCH))

    def test_latch_with_undriven_gate_fails(self):
        netlist = json.loads(report(0, 0))
        netlist["modules"][LATCH] = library_module(LATCH_PINS)
        connections = wired(LATCH_PINS)
        del connections["GATE"]
        netlist["modules"][TOP]["cells"]["held_reg_0"] = gate_cell(LATCH, connections)
        with self.assertRaisesRegex(mapping.GateError, "input GATE"):
            mapping.count_mapped(json.dumps(netlist), TOP)

    def test_design_without_flops_fails(self):
        with self.assertRaises(mapping.GateError):
            mapping.judge(0, 0, {}, CELL)

    def test_garbled_report_fails(self):
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(report(DESIGN_FLOPS, 0)[:-40], TOP)

    def test_report_without_top_fails(self):
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(report(DESIGN_FLOPS, 0), "other_top")

    def test_report_without_library_cells_fails(self):
        netlist = json.loads(report(DESIGN_FLOPS, 0))
        del netlist["modules"][CELL]
        del netlist["modules"][SCAN]
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(json.dumps(netlist), TOP)

    def test_unknown_cell_type_fails(self):
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(report(DESIGN_FLOPS, 0, ("$_AOI3_",)), TOP)

    def test_driven_inputs_pass(self):
        self.assertEqual(mapping.count_mapped(report(DESIGN_FLOPS, 0), TOP),
                         (0, {CELL: DESIGN_FLOPS}))

    def test_undriven_input_fails(self):
        for pin in ("CLK", "RESET_B"):
            for connections in ({}, {pin: []}, {pin: ["x"]}, {pin: ["z"]}):
                netlist = json.loads(report(DESIGN_FLOPS, 0))
                cell = netlist["modules"][TOP]["cells"]["count_reg_1"]
                cell["connections"] = dict(wired(FLOP_PINS), **connections)
                if not connections:
                    del cell["connections"][pin]
                with self.subTest(pin=pin, connections=connections), \
                        self.assertRaises(mapping.GateError):
                    mapping.count_mapped(json.dumps(netlist), TOP)

    def test_unconnected_output_passes(self):
        netlist = json.loads(report(DESIGN_FLOPS, 0))
        del netlist["modules"][TOP]["cells"]["count_reg_0"]["connections"]["Q_N"]
        self.assertEqual(mapping.count_mapped(json.dumps(netlist), TOP),
                         (0, {CELL: DESIGN_FLOPS}))

    def test_tied_scan_pins_pass(self):
        text = report(0, 0, scan_cells=[wired(SCAN_PINS, SCD="0", SCE="0")] * 2)
        ties = {SCAN: {"SCD": 0, "SCE": 0}}
        self.assertEqual(mapping.count_mapped(text, TOP, ties), (0, {SCAN: 2}))

    def test_scan_pin_off_its_level_fails(self):
        ties = {SCAN: {"SCD": 0, "SCE": 0}}
        cases = {
            "high":     wired(SCAN_PINS, SCD="0", SCE="1"),
            "net":      wired(SCAN_PINS, SCD="0"),
            "floating": wired(SCAN_PINS, SCD="0", SCE="x"),
        }
        for name, connections in cases.items():
            text = report(0, 0, scan_cells=[wired(SCAN_PINS, SCD="0", SCE="0"), connections])
            with self.subTest(name=name), self.assertRaises(mapping.GateError):
                mapping.count_mapped(text, TOP, ties)

    def test_tie_of_a_pin_the_cell_lacks_fails(self):
        text = report(0, 0, scan_cells=[wired(SCAN_PINS, SCD="0", SCE="0")])
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(text, TOP, {SCAN: {"SCD": 0, "SCE": 0, "TE": 0}})

    def test_library_cell_without_ports_fails(self):
        netlist = json.loads(report(DESIGN_FLOPS, 0))
        del netlist["modules"][CELL]["ports"]
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(json.dumps(netlist), TOP)

    def test_garbled_width_fails(self):
        netlist = json.loads(report(0, 0))
        netlist["modules"][TOP]["cells"]["count"] = {
            "type": "$dff", "parameters": {"WIDTH": "four"}, "connections": {}}
        with self.assertRaises(mapping.GateError):
            mapping.count_mapped(json.dumps(netlist), TOP)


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


def names(cells):
    return [cell.names[0] for cell in cells]


class LibertyTest(unittest.TestCase):

    def test_cells_with_an_ff_or_latch_group(self):
        cells, broken = mapping.storage_cells(LIBRARY)
        self.assertEqual((names(cells), broken), (["flop", "latch"], {}))
        self.assertEqual([mapping.storage_group(cell).kind for cell in cells], ["ff", "latch"])

    def test_clocked_cell_without_latch_group_is_broken(self):
        text = LIBRARY.replace('latch (IQ,IQN) { enable : "GATE"; data_in : "D"; }', "")
        cells, broken = mapping.storage_cells(text)
        self.assertEqual((names(cells), list(broken)), (["flop"], ["latch"]))

    def test_cell_with_ff_and_latch_groups_is_broken(self):
        ff = '    ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; }'
        latch = '    latch (IQ,IQN) { enable : "CLK"; data_in : "D"; }'
        for groups in (f"{latch}\n{ff}", f"{ff}\n{latch}"):
            with self.subTest(first=groups.split()[0]):
                cells, broken = mapping.storage_cells(LIBRARY.replace(ff, groups))
                self.assertEqual(names(cells), ["latch"])
                self.assertEqual(broken, {"flop": "2 ff and latch groups where one is expected"})

    def test_clocked_cell_without_ff_group_is_broken(self):
        text = LIBRARY.replace('ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; }', "")
        cells, broken = mapping.storage_cells(text)
        self.assertEqual(names(cells), ["latch"])
        self.assertEqual(list(broken), ["flop"])

    def test_sample_library_holds_the_first_flip_flop(self):
        cells, broken = mapping.storage_cells(SAMPLE.read_text())
        self.assertIn(CELL, names(cells))
        self.assertEqual(broken, {})

    def test_test_cell_storage_is_not_a_cell(self):
        cells, broken = mapping.storage_cells(SCAN_FOUR.read_text())
        self.assertEqual(names(cells), [CELL, CLONE, "sg13g2_dfrbpq_1", SCAN])
        self.assertEqual(broken, {})

    def test_designs_follow_the_storage_group(self):
        cells = {cell.names[0]: cell for cell in mapping.storage_cells(SCAN_FOUR.read_text())[0]}
        tops = lambda name: [design.top for design in
                             mapping.designs_for(cells[name].children("ff")[0])]
        self.assertEqual(tops(CELL), ["counter"])
        self.assertEqual(tops(SCAN), ["counter", "set_clear"])
        preset_only = mapping.Group("ff", ["IQ", "IQN"])
        preset_only.attributes = {"preset": "!SET_B", "next_state": "D"}
        self.assertEqual([design.top for design in mapping.designs_for(preset_only)],
                         ["counter"])
        latch = mapping.storage_cells(LATCH_LIB.read_text())[0][0]
        self.assertEqual([design.top for design in
                          mapping.designs_for(mapping.storage_group(latch))], ["latch_bank"])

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
                mapping.storage_cells(text)


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------
SCAN_NEXT = "(SCE*SCD)+(!SCE*D)"


def truth(text, order):
    """Values of a function over every input, the first name of order as the
    lowest bit"""
    function = mapping.Function(text, "test")
    table = []
    for index in range(1 << len(order)):
        values = {name: bool(index >> bit & 1) for bit, name in enumerate(order)}
        table.append(int(function.value(values)))
    return table


class FunctionTest(unittest.TestCase):

    def test_scan_mux(self):
        function = mapping.Function(SCAN_NEXT, "test")
        self.assertEqual(function.names, {"SCE", "SCD", "D"})
        self.assertEqual(truth(SCAN_NEXT, ("D", "SCD", "SCE")), [0, 1, 0, 1, 0, 0, 1, 1])

    def test_operators(self):
        self.assertEqual(truth("A B", "AB"), [0, 0, 0, 1])
        self.assertEqual(truth("A&B", "AB"), [0, 0, 0, 1])
        self.assertEqual(truth("A|B", "AB"), [0, 1, 1, 1])
        self.assertEqual(truth("A^B", "AB"), [0, 1, 1, 0])
        self.assertEqual(truth("A'", "A"), [1, 0])
        self.assertEqual(truth("!!A", "A"), [0, 1])
        self.assertEqual(truth("A*1+0", "A"), [0, 1])

    def test_precedence(self):
        self.assertEqual(truth("A+B*C", "ABC"), truth("A+(B*C)", "ABC"))
        self.assertEqual(truth("!A*B", "AB"), truth("(!A)*B", "AB"))
        self.assertEqual(truth("A*B^C", "ABC"), truth("A*(B^C)", "ABC"))
        self.assertEqual(truth("(A+B)'", "AB"), [1, 0, 0, 0])
        self.assertNotEqual(truth("A+B*C", "ABC"), truth("(A+B)*C", "ABC"))

    def test_garbled_functions_fail(self):
        for text in ("", "(A*B", "A*B)", "A+", "A**B", "A#B", "+A", "!", "()"):
            with self.subTest(text=text), self.assertRaises(mapping.GateError):
                mapping.Function(text, "test")

    def test_same_function_with_the_scan_enable_idle(self):
        scan = mapping.Function(SCAN_NEXT, "test")
        plain = mapping.Function("D", "test")
        state = ["IQ", "IQN"]
        self.assertTrue(mapping.same_function(scan, plain, state, {"SCE": 0, "SCD": 0}))
        self.assertFalse(mapping.same_function(scan, plain, state, {"SCE": 1, "SCD": 0}))
        swapped = mapping.Function("(SCE*D)+(!SCE*SCD)", "test")
        self.assertFalse(mapping.same_function(swapped, plain, state, {"SCE": 0, "SCD": 0}))
        self.assertFalse(mapping.same_function(plain, swapped, state, {"SCE": 0, "SCD": 0}))

    def test_same_function_reads_the_stored_state(self):
        state = ["IQ", "IQN"]
        enable = mapping.Function("(EN*D)+(!EN*IQ)", "test")
        negated = mapping.Function("(EN*D)+(!EN*!IQN)", "test")
        self.assertTrue(mapping.same_function(enable, negated, state, {}))
        self.assertFalse(mapping.same_function(enable, mapping.Function("D", "test"), state, {}))


# ----------------------------------------------------------------------------
# Scan cells
# ----------------------------------------------------------------------------
def scan_cell(text):
    cells, _ = mapping.storage_cells(text)
    return {cell.names[0]: cell for cell in cells}[SCAN]


def scan_text(old, new, count=1):
    text = SCAN_FOUR.read_text()
    start, end = group_span(text, f"  cell ({SCAN})")
    cell = text[start:end]
    if cell.count(old) < count:
        raise ValueError(f"'{old}' is not in the scan cell {count} times")
    return text[:start] + cell.replace(old, new, count) + text[end:]


class ScanViewTest(unittest.TestCase):

    def test_view_of_the_scan_cell(self):
        view = mapping.scan_view(scan_cell(SCAN_FOUR.read_text()))
        self.assertEqual(view.cell, SCAN)
        self.assertEqual(view.ties, {"SCD": 0, "SCE": 0})
        self.assertEqual(view.shown(), "SCD:0,SCE:0")
        self.assertEqual(view.ff.attributes["next_state"], "D")
        self.assertNotIn("SCE", view.text)
        self.assertNotIn("SCD", view.text)
        library = mapping.parse_liberty(view.text, "view")
        cell = library.children("cell")[0]
        self.assertEqual(list(mapping.pin_groups(cell, "view")),
                         ["CLK", "D", "RESET_B", "SET_B", "Q", "Q_N"])
        ff = cell.children("ff")[0]
        self.assertEqual(ff.attributes, {
            "clear": "!RESET_B", "clear_preset_var1": "H", "clear_preset_var2": "L",
            "clocked_on": "CLK", "next_state": "D", "preset": "!SET_B"})
        self.assertEqual(cell.attributes, {"area": "63.504"})

    def test_view_keeps_dont_use(self):
        text = scan_text("    area : 63.504;", "    area : 63.504;\n    dont_use : true;")
        cell = mapping.parse_liberty(mapping.scan_view(scan_cell(text)).text).children("cell")[0]
        self.assertEqual(cell.attributes, {"area": "63.504", "dont_use": "true"})

    def test_cells_without_test_cell_have_no_view(self):
        cells, _ = mapping.storage_cells(SCAN_FOUR.read_text())
        for cell in cells[:3]:
            self.assertIsNone(mapping.scan_view(cell))
        self.assertIsNone(mapping.scan_view(scan_cell(without_test_cell(SCAN_FOUR.read_text()))))

    def test_inverted_scan_enable_is_tied_high(self):
        text = scan_text("signal_type : test_scan_enable;",
                         "signal_type : test_scan_enable_inverted;")
        text = text.replace(SCAN_NEXT, "(!SCE*SCD)+(SCE*D)")
        self.assertEqual(mapping.scan_view(scan_cell(text)).ties, {"SCD": 0, "SCE": 1})

    def test_inconsistent_test_cells_fail(self):
        cases = {
            "enable inverted": scan_text("signal_type : test_scan_enable;",
                                         "signal_type : test_scan_enable_inverted;"),
            "data swapped":    scan_text(SCAN_NEXT, "(SCE*D)+(!SCE*SCD)"),
            "test on SCD":     scan_text('next_state : "D";', 'next_state : "SCD";'),
            "test inverted":   scan_text('next_state : "D";', 'next_state : "!D";'),
            "clear differs":   scan_text('clear : "!RESET_B";', 'clear : "RESET_B";'),
            "no test clear":   scan_text('        clear : "!RESET_B";\n', ""),
            "preset var":      scan_text('clear_preset_var1 : "H";', 'clear_preset_var1 : "L";'),
            "ff names":        scan_text("      ff (IQ,IQN) {", "      ff (IQX,IQN) {"),
            "no enable":       scan_text("signal_type : test_scan_enable;", ""),
            "two enables":     scan_text("signal_type : test_scan_in;",
                                         "signal_type : test_scan_enable;"),
            "unknown type":    scan_text("signal_type : test_scan_in;",
                                         "signal_type : test_scan_clock;"),
            "foreign pin":     scan_text("      pin (SET_B) {", "      pin (TE) {"),
            "unknown name":    scan_text(SCAN_NEXT, "(SCE*SCD)+(!SCE*DATA)"),
            "garbled":         scan_text(SCAN_NEXT, "(SCE*SCD)+(!SCE*D"),
            "no next_state":   scan_text('        next_state : "D";\n', ""),
            "two test cells":  scan_text("    test_cell () {\n",
                                         "    test_cell () {\n    }\n    test_cell () {\n"),
            "no direction":    scan_text("      direction : input;\n      nextstate_type : data;",
                                         "      nextstate_type : data;"),
        }
        for name, text in cases.items():
            with self.subTest(name=name), self.assertRaises(mapping.GateError):
                mapping.scan_view(scan_cell(text))


# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------
class PendingTest(unittest.TestCase):

    def test_mapping_rows(self):
        text = PENDING_HEAD + f"{SCAN_ROW}   Yosys cannot legalize\n\n# end\n"
        self.assertEqual(mapping.read_pending(text), ({SCAN: "Yosys cannot legalize"}, {}))

    def test_left_out_rows(self):
        text = (PENDING_HEAD + f"slipcq:mapping:lib/typ/{LATCH}   not written yet\n"
                f"slipcq:mapping:/tmp/run/{LATCH}   scratch\n{SCAN_ROW}   misses\n")
        self.assertEqual(mapping.read_pending(text), (
            {SCAN: "misses"},
            {("lib/typ", LATCH): "not written yet", ("/tmp/run", LATCH): "scratch"}))

    def test_list_without_mapping_rows(self):
        self.assertEqual(mapping.read_pending(PENDING_HEAD), ({}, {}))
        self.assertEqual(mapping.read_pending(""), ({}, {}))

    def test_committed_list_reads(self):
        mapping.read_pending(mapping.PENDING.read_text())

    def test_folder_key(self):
        self.assertEqual(mapping.folder_key(ROOT / "lib" / "typ" / "x.lib"), "lib/typ")
        self.assertEqual(mapping.folder_key(Path("/tmp/run/x.lib")), "/tmp/run")

    def test_garbled_lists_fail(self):
        cases = {
            "key alone":      PENDING_HEAD + f"{SCAN_ROW}\n",
            "other alone":    PENDING_HEAD + "slipcq:corner:slow\n",
            "no cell":        PENDING_HEAD + "slipcq:mapping:   reason\n",
            "two parts":      PENDING_HEAD + f"{SCAN_ROW}/counter   reason\n",
            "twice":          PENDING_HEAD + f"{SCAN_ROW}   one\n{SCAN_ROW}   two\n",
            "no folder":      PENDING_HEAD + f"slipcq:mapping:/{LATCH}   reason\n",
            "folder alone":   PENDING_HEAD + "slipcq:mapping:lib/typ/   reason\n",
            "not required":   PENDING_HEAD + f"slipcq:mapping:lib/typ/{SCAN}   reason\n",
            "folder twice":   PENDING_HEAD + f"slipcq:mapping:lib/typ/{LATCH}   one\n"
                                         f"slipcq:mapping:lib/typ/{LATCH}   two\n",
        }
        for name, text in cases.items():
            with self.subTest(name=name), self.assertRaises(mapping.GateError):
                mapping.read_pending(text)


# ----------------------------------------------------------------------------
# Yosys runs
# ----------------------------------------------------------------------------
def passed(cell, top="counter", flops=DESIGN_FLOPS, tied=""):
    return f"PASS mapping LIB {cell} {top} unmapped=0 mapped={flops}{tied}"


SCAN_PASSES  = [passed(SCAN, tied=" tied=SCD:0,SCE:0"),
                passed(SCAN, "set_clear", SET_CLEAR_FLOPS, " tied=SCD:0,SCE:0")]
FLOP_PASSES  = [passed(CELL), passed(CLONE), passed("sg13g2_dfrbpq_1")]
LATCH_PASS   = passed(LATCH, "latch_bank", LATCH_BITS)
LATCH_ABSENT = f"LATCH_STATUS mapping LIB {LATCH} - unmapped=- mapped=-"


def without_latch(status):
    return LATCH_ABSENT.replace("LATCH_STATUS", status)


class GateTest(unittest.TestCase):

    def run_gate(self, *arguments, pending=PENDING_HEAD):
        out = io.StringIO()
        with tempfile.TemporaryDirectory() as folder:
            listed = Path(folder) / "pending"
            if pending is not None:
                listed.write_text(pending)
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
                status = mapping.main([str(argument) for argument in arguments] +
                                      ["--pending", str(listed)])
        return status, out.getvalue().splitlines()

    def sample_text(self):
        """The committed sample cut down to CELL"""
        self.assertTrue(SAMPLE.is_file(), f"{SAMPLE.relative_to(ROOT)} not found")
        return one_flop(SAMPLE.read_text())

    def run_text(self, text, pending=PENDING_HEAD, latch=True, left_out=False):
        """Result lines of one library, with the latch added to it unless
        latch is false. left_out adds a pending row that leaves the latch out
        of the library's folder."""
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "test.lib"
            liberty.write_text(with_latch(text) if latch else text)
            if left_out:
                pending += f"{left_out_key(folder)}   not written yet\n"
            status, lines = self.run_gate(liberty, pending=pending)
        return status, [line.replace(str(liberty), "LIB").replace(left_out_key(folder), "ROW")
                        for line in lines]

    def test_library_with_one_flip_flop_and_the_latch_passes(self):
        status, lines = self.run_text(self.sample_text())
        self.assertEqual(status, 0)
        self.assertEqual(lines, [passed(CELL), LATCH_PASS, "2 passed, 0 failed"])

    def test_committed_sample_passes(self):
        self.sample_text()
        status, lines = self.run_gate(SAMPLE)
        self.assertEqual(status, 0, lines)
        self.assertIn(passed(CELL).replace("LIB", str(SAMPLE)), lines)
        self.assertIn(LATCH_PASS.replace("LIB", str(SAMPLE)), lines)

    def test_each_flip_flop_is_mapped_alone(self):
        status, lines = self.run_text(with_clone(self.sample_text()))
        self.assertEqual(status, 0)
        self.assertEqual(lines, [passed(CELL), passed(CLONE), LATCH_PASS, "3 passed, 0 failed"])

    def test_cell_without_its_ff_group_fails(self):
        status, lines = self.run_text(with_clone(self.sample_text(),
                                                 lambda cell: FF_GROUP_RE.sub("", cell)))
        self.assertNotEqual(status, 0)
        self.assertIn(f"FAIL mapping LIB {CLONE} - unmapped=- mapped=-", lines)
        self.assertIn(passed(CELL), lines)
        self.assertEqual(lines[-1], "2 passed, 1 failed")

    def test_cell_without_its_clear_pin_fails(self):
        change = lambda cell: without_group(cell, "    pin (RESET_B)")
        status, lines = self.run_text(with_clone(self.sample_text(), change))
        self.assertNotEqual(status, 0)
        self.assertIn(f"FAIL mapping LIB {CLONE} counter unmapped=- mapped=-", lines)
        self.assertIn(passed(CELL), lines)
        self.assertEqual(lines[-1], "2 passed, 1 failed")

    def test_first_cell_without_its_clock_pin_fails(self):
        change = lambda text: without_group(text, "    pin (CLK)")
        start, end = group_span(self.sample_text(), f"  cell ({CELL})")
        text = with_clone(self.sample_text())
        text = text[:start] + change(text[start:end]) + text[end:]
        status, lines = self.run_text(text)
        self.assertNotEqual(status, 0)
        self.assertIn(f"FAIL mapping LIB {CELL} counter unmapped=- mapped=-", lines)
        self.assertIn(passed(CLONE), lines)

    def test_library_without_ff_group_fails(self):
        text, removed = FF_GROUP_RE.subn("", self.sample_text())
        self.assertEqual(removed, 1)
        status, lines = self.run_text(text)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, [f"FAIL mapping LIB {CELL} - unmapped=- mapped=-", LATCH_PASS,
                                 "1 passed, 1 failed"])

    def test_library_without_storage_cells_fails(self):
        start, end = group_span(self.sample_text(), f"  cell ({CELL})")
        status, lines = self.run_text(self.sample_text()[:start] + self.sample_text()[end:],
                                      latch=False)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, ["FAIL mapping LIB - - unmapped=- mapped=-", "0 passed, 1 failed"])

    def test_garbled_library_fails(self):
        text = with_latch(self.sample_text())
        status, lines = self.run_text(text[: len(text) // 2], latch=False)
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, ["FAIL mapping LIB - - unmapped=- mapped=-", "0 passed, 1 failed"])

    def test_missing_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, lines = self.run_gate(Path(folder) / "absent.lib")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 1 failed")

    def test_one_missing_library_fails_run(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "test.lib"
            liberty.write_text(with_latch(self.sample_text()))
            status, lines = self.run_gate(liberty, Path(folder) / "absent.lib")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "2 passed, 1 failed")

    def test_missing_yosys_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "test.lib"
            liberty.write_text(with_latch(self.sample_text()))
            status, lines = self.run_gate(liberty, "--yosys", Path(folder) / "absent")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[-1], "0 passed, 2 failed")

    # Latch

    def test_latch_alone_passes(self):
        status, lines = self.run_text(LATCH_LIB.read_text(), latch=False)
        self.assertEqual(status, 0)
        self.assertEqual(lines, [LATCH_PASS, "1 passed, 0 failed"])

    def test_library_without_the_latch_fails(self):
        status, lines = self.run_text(self.sample_text(), latch=False)
        self.assertEqual(status, 1)
        self.assertEqual(lines, [passed(CELL), without_latch("FAIL"), "1 passed, 1 failed"])

    def test_latch_left_out_of_the_folder_is_a_listed_miss(self):
        status, lines = self.run_text(self.sample_text(), latch=False, left_out=True)
        self.assertEqual(status, 0)
        self.assertEqual(lines, [passed(CELL), without_latch("MISS"),
                                 "1 listed misses (ROW)", "1 passed, 0 failed"])

    def test_row_for_another_folder_does_not_cover(self):
        pending = PENDING_HEAD + f"{mapping.PENDING_PREFIX}lib/typ/{LATCH}   not written yet\n"
        status, lines = self.run_text(self.sample_text(), pending, latch=False)
        self.assertEqual(status, 1)
        self.assertEqual(lines[:2], [passed(CELL), without_latch("FAIL")])
        self.assertRegex(lines[2], rf"^FAIL mapping \S+pending {LATCH} - ")
        self.assertEqual(lines[3:], ["1 passed, 2 failed"])

    def test_row_for_a_folder_that_holds_the_latch_fails(self):
        status, lines = self.run_text(self.sample_text(), left_out=True)
        self.assertEqual(status, 1)
        self.assertEqual(lines[:2], [passed(CELL), LATCH_PASS])
        self.assertRegex(lines[2], rf"^FAIL mapping \S+pending {LATCH} - ")
        self.assertEqual(lines[3:], ["2 passed, 1 failed"])

    def test_left_out_row_stands_while_one_library_of_the_folder_lacks_it(self):
        with tempfile.TemporaryDirectory() as folder:
            first, second = Path(folder) / "first.lib", Path(folder) / "second.lib"
            first.write_text(with_latch(self.sample_text()))
            second.write_text(self.sample_text())
            for order in ((first, second), (second, first)):
                with self.subTest(first=order[0].name):
                    status, lines = self.run_gate(
                        *order, pending=PENDING_HEAD + f"{left_out_key(folder)}   not yet\n")
                    self.assertEqual(status, 0, lines)
                    self.assertEqual(lines[-2:], [f"1 listed misses ({left_out_key(folder)})",
                                                  "3 passed, 0 failed"])

    def test_latch_with_an_ff_group_fails(self):
        def as_flop(text):
            return text.replace('latch (IQ,IQN) {\n      data_in : "D";\n      enable : "GATE";',
                                'ff (IQ,IQN) {\n      next_state : "D";\n'
                                '      clocked_on : "GATE";')
        text = as_flop(LATCH_LIB.read_text())
        self.assertNotIn("latch (", text)
        status, lines = self.run_text(text, latch=False)
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"FAIL mapping LIB {LATCH} counter unmapped=- mapped=-",
                                 f"FAIL mapping LIB {LATCH} - unmapped=- mapped=-",
                                 "0 passed, 2 failed"])

    def test_latch_without_its_latch_group_fails(self):
        text = LATCH_GROUP_RE.sub("", LATCH_LIB.read_text())
        status, lines = self.run_text(text, latch=False)
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"FAIL mapping LIB {LATCH} - unmapped=- mapped=-",
                                 "0 passed, 1 failed"])

    def test_latch_that_yosys_cannot_use_misses(self):
        # Yosys refuses to legalize the design's latches onto either cell
        latch_row = f"{mapping.PENDING_PREFIX}{LATCH}"
        texts = {
            "no enable": LATCH_LIB.read_text().replace('      enable : "GATE";\n', ""),
            "dont_use":  LATCH_LIB.read_text().replace(
                "    area : 30.8448;", "    area : 30.8448;\n    dont_use : true;"),
        }
        for name, text in texts.items():
            with self.subTest(name=name):
                status, lines = self.run_text(text, latch=False)
                self.assertEqual(status, 1)
                self.assertEqual(lines, [
                    f"FAIL mapping LIB {LATCH} latch_bank unmapped=- mapped=-",
                    "0 passed, 1 failed"])
                status, lines = self.run_text(text, PENDING_HEAD + f"{latch_row}   misses\n",
                                              latch=False)
                self.assertEqual(lines, [
                    f"MISS mapping LIB {LATCH} latch_bank unmapped=- mapped=-",
                    f"1 listed misses ({latch_row})", "0 passed, 0 failed"])
                self.assertEqual(status, 1)

    # Scan flip-flop

    def test_scan_cell_maps_through_its_test_cell(self):
        status, lines = self.run_text(SCAN_FOUR.read_text())
        self.assertEqual(status, 0)
        self.assertEqual(lines, FLOP_PASSES + SCAN_PASSES + [LATCH_PASS, "6 passed, 0 failed"])

    def test_scan_cell_marked_dont_use_fails(self):
        text = scan_text("    area : 63.504;", "    area : 63.504;\n    dont_use : true;")
        status, lines = self.run_text(scan_only(text))
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, [
            f"FAIL mapping LIB {SCAN} counter unmapped=- mapped=- tied=SCD:0,SCE:0",
            f"FAIL mapping LIB {SCAN} set_clear unmapped=- mapped=- tied=SCD:0,SCE:0",
            LATCH_PASS, "1 passed, 2 failed"])

    def test_row_of_a_scan_cell_that_maps_fails(self):
        status, lines = self.run_text(scan_only(SCAN_FOUR.read_text()),
                                      PENDING_HEAD + f"{SCAN_ROW}   does not map\n")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[:3], SCAN_PASSES + [LATCH_PASS])
        self.assertRegex(lines[3], rf"^FAIL mapping \S+pending {SCAN} - unmapped=- mapped=-$")
        self.assertEqual(lines[4:], ["3 passed, 1 failed"])

    def test_scan_cell_without_test_cell_fails_unlisted(self):
        status, lines = self.run_text(without_test_cell(SCAN_FOUR.read_text()))
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, FLOP_PASSES + [
            f"FAIL mapping LIB {SCAN} counter unmapped=- mapped=-",
            f"FAIL mapping LIB {SCAN} set_clear unmapped=- mapped=-",
            LATCH_PASS, "4 passed, 2 failed"])

    def test_scan_cell_without_test_cell_is_a_listed_miss(self):
        status, lines = self.run_text(without_test_cell(SCAN_FOUR.read_text()),
                                      PENDING_HEAD + f"{SCAN_ROW}   does not map\n")
        self.assertEqual(status, 0)
        self.assertEqual(lines, FLOP_PASSES + [
            f"MISS mapping LIB {SCAN} counter unmapped=- mapped=-",
            f"MISS mapping LIB {SCAN} set_clear unmapped=- mapped=-",
            LATCH_PASS,
            f"2 listed misses ({SCAN_ROW})",
            "4 passed, 0 failed"])

    def test_row_stands_while_one_library_misses(self):
        with tempfile.TemporaryDirectory() as folder:
            first, second = Path(folder) / "first.lib", Path(folder) / "second.lib"
            first.write_text(with_latch(scan_only(SCAN_FOUR.read_text())))
            second.write_text(with_latch(without_test_cell(scan_only(SCAN_FOUR.read_text()))))
            status, lines = self.run_gate(first, second,
                                          pending=PENDING_HEAD + f"{SCAN_ROW}   misses\n")
        self.assertEqual(status, 0)
        self.assertEqual(lines[-2:], [f"2 listed misses ({SCAN_ROW})", "4 passed, 0 failed"])

    def test_both_kinds_of_row_in_one_run(self):
        status, lines = self.run_text(without_test_cell(SCAN_FOUR.read_text()),
                                      PENDING_HEAD + f"{SCAN_ROW}   does not map\n",
                                      latch=False, left_out=True)
        self.assertEqual(status, 0)
        self.assertEqual(lines[-3:], [without_latch("MISS"),
                                      f"3 listed misses ({SCAN_ROW}, ROW)",
                                      "3 passed, 0 failed"])

    def test_row_of_a_cell_in_no_library_fails(self):
        status, lines = self.run_text(self.sample_text(),
                                      PENDING_HEAD + f"{SCAN_ROW}   does not map\n")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[:2], [passed(CELL), LATCH_PASS])
        self.assertRegex(lines[2], rf"^FAIL mapping \S+pending {SCAN} - ")
        self.assertEqual(lines[3:], ["2 passed, 1 failed"])

    def test_row_does_not_cover_a_yosys_that_cannot_run(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "test.lib"
            liberty.write_text(with_latch(without_test_cell(SCAN_FOUR.read_text())))
            status, lines = self.run_gate(liberty, "--yosys", Path(folder) / "absent",
                                          pending=PENDING_HEAD + f"{SCAN_ROW}   misses\n")
        self.assertNotEqual(status, 0)
        self.assertFalse([line for line in lines if line.startswith(("MISS", "PASS"))])
        self.assertEqual(lines[-1], "0 passed, 7 failed")

    def test_row_does_not_cover_an_inconsistent_test_cell(self):
        text = scan_only(scan_text(SCAN_NEXT, "(SCE*D)+(!SCE*SCD)"))
        status, lines = self.run_text(text, PENDING_HEAD + f"{SCAN_ROW}   does not map\n")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines[:2], [f"FAIL mapping LIB {SCAN} - unmapped=- mapped=-",
                                     LATCH_PASS])
        self.assertRegex(lines[2], rf"^FAIL mapping \S+pending {SCAN} - ")
        self.assertEqual(lines[3:], ["1 passed, 2 failed"])

    def test_garbled_pending_list_fails(self):
        for name, pending in {"garbled": PENDING_HEAD + f"{SCAN_ROW}\n", "missing": None}.items():
            with self.subTest(name=name):
                status, lines = self.run_text(SCAN_FOUR.read_text(), pending)
                self.assertNotEqual(status, 0)
                self.assertEqual(len(lines), 2)
                self.assertRegex(lines[0], r"^FAIL mapping \S+pending - - ")
                self.assertEqual(lines[1], "0 passed, 1 failed")


def main():
    return run_tests(sys.modules[__name__])


if __name__ == "__main__":
    sys.exit(main())
