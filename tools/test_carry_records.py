#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_carry_records.py -- carried job records from the case libraries
# ----------------------------------------------------------------------------
import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))

import carry_records  # noqa: E402
from carry_records import NS, PF, CarryError  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "carry"
FILES = {"notes": "case_notes.lib", "pushout": "case_pushout.lib",
         "points": "case_dff.points.csv", "delays": "case_dff.delays.csv"}
LATCH_FILES = {"notes": "case_latch_notes.lib", "pushout": "case_latch_pushout.lib",
               "points": "case_dlatch.points.csv", "delays": "case_dlatch.delays.csv"}
SCAN_FILES = {"notes": "case_scan_notes.lib", "pushout": "case_scan_pushout.lib",
              "points": "case_sdff.points.csv", "delays": "case_sdff.delays.csv"}

# Side states of the scan case's SCE and their conditions
DATA_HIGH = "SCE(D=1,SCD=0)"
SCAN_HIGH = "SCE(D=0,SCD=1)"
WHENS     = {DATA_HIGH: "D & !SCD", SCAN_HIGH: "!D & SCD"}
SDF_CONDS = {DATA_HIGH: "D == 1'b1 && SCD == 1'b0", SCAN_HIGH: "D == 1'b0 && SCD == 1'b1"}


class CaseFiles:
    """Scratch copies of one case's libraries and reports."""
    CELL = "case_dff"
    FILES = FILES

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="carry_"))
        self.paths = {role: self.folder / name for role, name in self.FILES.items()}
        for role in self.FILES:
            self.restore(role)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def restore(self, role):
        shutil.copy(CASES / self.FILES[role], self.paths[role])

    def edit(self, role, old, new):
        text = self.paths[role].read_text()
        self.assertEqual(text.count(old), 1, f"'{old}' is not once in {self.FILES[role]}")
        self.paths[role].write_text(text.replace(old, new))

    def arguments(self, out, *extra):
        """Command line of the case, with its files by role."""
        arguments = ["--cell", self.CELL, "--out", str(out), *extra]
        for role in self.FILES:
            arguments += [f"--{role}", str(self.paths[role])]
        return arguments

    def carry(self):
        records, _ = carry_records.carry(self.CELL, *(str(self.paths[role]) for role in self.FILES))
        return records

    def fields(self, records, key):
        parts = records[key].split("\t")
        self.assertEqual(parts[0], key)
        return dict(part.split("=", 1) for part in parts[1:])

    def assertFails(self, *words):
        with self.assertRaises(CarryError) as caught:
            self.carry()
        for word in words:
            self.assertIn(word, str(caught.exception))


class CarryRecords(CaseFiles, unittest.TestCase):

    # Keys
    def test_key_format(self):
        self.assertEqual(carry_records.constraint_key("D", "rise", "0.0186", "0.0739"),
                         "constraint D rise 1.8599999999999999e-11 7.3899999999999998e-11")
        self.assertEqual(carry_records.delay_key("Q", "0.0186", "0.001"),
                         "delay Q 1.8599999999999999e-11 1.0000000000000001e-15")
        self.assertEqual(sorted(self.carry())[:3],
                         ["capacitance CLK", "capacitance D",
                          "constraint D fall 1.8599999999999999e-11 1.8599999999999999e-11"])

    # Round trip
    def test_tables_print_back(self):
        records = self.carry()
        self.assertEqual(len(records), 8 + 4 + 2)
        notes = carry_records.Library(self.paths["notes"], "case_dff")
        pushout = carry_records.Library(self.paths["pushout"], "case_dff")
        for field, kind, timing_type in carry_records.TABLE_FIELDS:
            library = notes if kind == "notes" else pushout
            for (pin, edge, data, clock), (text, _) in library.constraint_points(timing_type).items():
                fields = self.fields(records, carry_records.constraint_key(pin, edge, data, clock))
                self.assertEqual(carry_records.liberty_number(float(fields[field]) / NS), text)
                self.assertEqual(fields[field + "_ok"], "1")
        for (output, keyed, table, slew, load), (text, _) in notes.delay_points().items():
            self.assertEqual(keyed, "")
            fields = self.fields(records, carry_records.delay_key(output, slew, load))
            self.assertEqual(carry_records.liberty_number(float(fields[table]) / NS), text)

        # The mean of the two printed CLK capacitances is a tie that rounds up
        clock = self.fields(records, "capacitance CLK")
        rise, fall = (float(clock[name]) / PF for name in ("rise_capacitance", "fall_capacitance"))
        self.assertEqual([carry_records.liberty_number(value) for value in (rise, fall, 0.5 * (rise + fall))],
                         ["0.00374832", "0.00374975", "0.00374903"])

        # Report figures print back as well
        point = self.fields(records, carry_records.constraint_key("D", "rise", "0.0739", "0.0186"))
        self.assertEqual(carry_records.report_number(float(point["setup"])), "138.26")
        self.assertEqual(point["hold_clock_to_q_missing"], "1")
        self.assertNotIn("hold_clock_to_q", point)
        self.assertEqual((point["runs"], point["tccq_runs"], point["setup_at_window_end"]), ("98", "1", "0"))
        self.assertIn(str(self.paths["points"]), point["carried"])

    # Rounding limits, the library above and below the report
    def test_library_just_past_report_rounding(self):
        for library, agrees in (("0.117075", True), ("0.117076", False),
                                ("0.117065", True), ("0.117064", False)):
            with self.subTest(library=library):
                self.restore("notes")
                self.edit("notes", '"0.117074,', f'"{library},')
                if agrees:
                    self.carry()
                else:
                    self.assertFails("case_dff.points.csv:2", "117.07", library)

    # Several side states under one group without a when
    def test_one_group_for_several_states_fails(self):
        rows = self.paths["points"].read_text().splitlines(keepends=True)
        states = [row.replace("D,", f'"D(S={level})",', 1) for row in rows[1:] for level in (0, 1)]
        self.paths["points"].write_text("".join(rows[:1] + states))
        self.assertFails("case_notes.lib:", "setup_rising of D has no when", "D(S=0), D(S=1)")

        self.paths["points"].write_text("".join(rows[:1] + states[:2] + rows[2:]))
        self.assertFails("case_dff.points.csv:4", "D and D(S=0)", "both must name their side levels")

    # A table left out of the library comes from the report alone
    def test_left_out_table_from_report(self):
        notes = self.paths["notes"].read_text()
        start = notes.index("        rise_constraint (case_constraint_2x2)")
        end = notes.index("        fall_constraint (case_constraint_2x2)")
        self.paths["notes"].write_text(notes[:start] + notes[end:])
        fields = self.fields(self.carry(), carry_records.constraint_key("D", "rise", "0.0186", "0.0186"))
        self.assertEqual(fields["setup"], carry_records.number17(117.07e-12))
        self.assertEqual(fields["setup_at_window_end"], "0")

    def test_left_out_table_needs_a_flag(self):
        notes = self.paths["notes"].read_text()
        start = notes.index("        rise_constraint (case_constraint_2x2)")
        end = notes.index("        fall_constraint (case_constraint_2x2)")
        self.paths["notes"].write_text(notes[:start] + notes[end:])
        self.edit("points", "117.07,0,", "117.07,x,")
        self.assertFails("case_dff.points.csv:2", "setup_at_window_end")

    # Clear arcs
    CLEAR = """      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \\
            "0.239341, 1.2016", \\
            "0.431202, 1.55873" \\
          );
        }
        fall_transition (case_delay_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \\
            "0.0201573, 1.3974", \\
            "0.0512698, 1.40012" \\
          );
        }
      }
"""
    RESET_PIN = """    pin (RESET_B) {
      direction : input;
      capacitance : 0.00213;
      rise_capacitance : 0.00211;
      fall_capacitance : 0.00215;
    }
"""
    ASYNC_ROWS = [("0.0186", "0.001", "239.34", "20.16", "CLK=0 data=0"),
                  ("0.0186", "0.3", "1201.60", "1397.40", "CLK=1 data=0"),
                  ("2.5074", "0.001", "431.20", "51.27", "CLK=0 data=1"),
                  ("2.5074", "0.3", "1558.73", "1400.12", "CLK=1 data=1")]

    def add_clear(self, rows=None):
        for role in ("notes", "pushout"):
            text = self.paths[role].read_text()
            anchor = "    pin (Q) {\n      direction : output;\n      function : \"IQ\";\n      max_capacitance : 0.3;\n"
            self.assertEqual(text.count(anchor), 1)
            self.paths[role].write_text(text.replace(anchor, self.RESET_PIN + anchor + self.CLEAR))
        lines = [",".join(carry_records.ASYNC_COLUMNS)]
        for slew, load, delay, slew_value, state in (self.ASYNC_ROWS if rows is None else rows):
            for table, value in (("cell_fall", delay), ("fall_transition", slew_value)):
                lines.append(f"RESET_B,Q,clear,{table},{slew},{load},{value},-,-,,{state}")
        path = self.folder / "case_dff.async.csv"
        path.write_text("\n".join(lines) + "\n")
        return path

    def carry_async(self, path):
        records, counts = carry_records.carry("case_dff", *(str(self.paths[role]) for role in FILES),
                                              str(path))
        return records, counts

    def test_clear_arc_carried(self):
        records, counts = self.carry_async(self.add_clear())
        self.assertEqual(counts["async"], 4)
        fields = self.fields(records, carry_records.async_key("Q", "RESET_B", "2.5074", "0.3"))
        self.assertEqual(carry_records.liberty_number(float(fields["cell_fall"]) / NS), "1.55873")
        self.assertEqual(carry_records.liberty_number(float(fields["fall_transition"]) / NS), "1.40012")
        self.assertEqual(fields["slowest_state"], "CLK=1 data=1")
        self.assertEqual(carry_records.async_key("Q", "RESET_B", "0.0186", "0.001"),
                         "async Q RESET_B 1.8599999999999999e-11 1.0000000000000001e-15")

    def test_clear_arc_without_report_fails(self):
        self.add_clear()
        self.assertFails("clear or preset arcs")

    def test_clear_report_garbled_or_short(self):
        rows = list(self.ASYNC_ROWS)
        for broken, words in (([rows[0][:4] + ("CLK=2 data=0",)] + rows[1:], ("slowest_state",)),
                              ([rows[0][:2] + ("239.99",) + rows[0][3:]] + rows[1:], ("239.99",)),
                              (rows[1:], ("no row for Q RESET_B cell_fall 0.0186 0.001",))):
            with self.subTest(words=words):
                for role in ("notes", "pushout"):
                    self.restore(role)
                with self.assertRaises(CarryError) as caught:
                    self.carry_async(self.add_clear(broken))
                for word in words:
                    self.assertIn(word, str(caught.exception))

    # Garbled and missing input
    def test_garbled_row(self):
        self.edit("points", "D,rise,0.0186,0.0739,245.38,", "D,rise,0.0186,0.0739,24S.38,")
        self.assertFails("case_dff.points.csv:3", "24S.38")

    def test_short_row(self):
        self.edit("delays", "Q,cell_fall,0.0186,0.3,", "Q,cell_fall,0.0186,")
        self.assertFails("case_dff.delays.csv:")

    def test_point_missing_in_report(self):
        text = self.paths["points"].read_text().splitlines(keepends=True)
        self.paths["points"].write_text("".join(text[:-1]))
        self.assertFails("no row for D fall 0.0739 0.0739")

    def test_point_missing_in_library(self):
        self.edit("points", "D,fall,0.0739,0.0739,", "D,fall,0.0739,0.1293,")
        self.assertFails("case_dff.points.csv:9", "0.1293")

    def test_garbled_library(self):
        for old, new, words in (("clock : true;", "clock : true", ("case_notes.lib:27", "semicolon")),
                                ("carry-over test", "carry-over\ntest", ("case_notes.lib:6", "line end")),
                                ('"0.117074, 0.098818"', '"0.117074"', ("case_notes.lib:", "values"))):
            with self.subTest(new=new):
                self.restore("notes")
                self.edit("notes", old, new)
                self.assertFails(*words)

    def test_missing_file(self):
        self.paths["pushout"].unlink()
        self.assertFails("cannot read library", "case_pushout.lib")

    def test_pushout_hold_none_only_on_a_latch(self):
        self.edit("points", ",232.44,", ",none,")
        self.assertFails("case_dff.points.csv:2", "'none' is not a number")

    def test_command_fails(self):
        self.paths["delays"].unlink()
        with contextlib.redirect_stderr(io.StringIO()) as error:
            self.assertNotEqual(carry_records.main(self.arguments(self.folder / "out.tsv")), 0)
        self.assertIn("case_dff.delays.csv", error.getvalue())
        self.assertFalse((self.folder / "out.tsv").exists())



class CarryLatchRecords(CaseFiles, unittest.TestCase):
    """A latch: checks against GATE's closing edge, Q from D and from GATE."""
    CELL = "case_dlatch"
    FILES = LATCH_FILES

    # Keys, checked against the case's job list in slipcq's words
    def test_records_are_the_job_list(self):
        out = self.folder / "out.tsv"
        arguments = self.arguments(out, "--jobs", str(CASES / "case_dlatch.jobs.txt"))
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(carry_records.main(arguments), 0)
        self.assertIn("18 records (8 constraint, 8 delay, 2 capacitance, 0 clear and preset)",
                      printed.getvalue())
        keys = [line.split("\t", 1)[0] for line in out.read_text().splitlines()]
        self.assertEqual(keys, sorted((CASES / "case_dlatch.jobs.txt").read_text().split("\n")[:-1]))
        self.assertEqual(carry_records.delay_key("Q", "0.0186", "0.001", "GATE"),
                         "delay Q GATE 1.8599999999999999e-11 1.0000000000000001e-15")

    # Round trip of the falling-edge checks and of both delay arcs
    def test_tables_print_back(self):
        records = self.carry()
        notes = carry_records.Library(self.paths["notes"], self.CELL)
        pushout = carry_records.Library(self.paths["pushout"], self.CELL)
        self.assertTrue(notes.latch and pushout.latch)
        for field, kind, timing_type in carry_records.TABLE_FIELDS:
            library = notes if kind == "notes" else pushout
            self.assertTrue(library.checked_type(timing_type).endswith("_falling"))
            points = library.constraint_points(library.checked_type(timing_type))
            self.assertEqual(len(points), 8)
            for (pin, edge, data, clock), (text, _) in points.items():
                fields = self.fields(records, carry_records.constraint_key(pin, edge, data, clock))
                self.assertEqual(carry_records.liberty_number(float(fields[field]) / NS), text)
        points = notes.delay_points()
        self.assertEqual({point[1] for point in points}, {"D", "GATE"})
        self.assertEqual(len(points), 2 * 4 * 4)
        for (output, related, table, slew, load), (text, _) in points.items():
            fields = self.fields(records, carry_records.delay_key(output, slew, load, related))
            self.assertEqual(carry_records.liberty_number(float(fields[table]) / NS), text)
        through = self.fields(records, carry_records.delay_key("Q", "0.0186", "0.001", "D"))
        enable = self.fields(records, carry_records.delay_key("Q", "0.0186", "0.001", "GATE"))
        self.assertEqual([carry_records.report_number(float(entry["cell_rise"]))
                          for entry in (through, enable)], ["164.42", "206.72"])
        gate = self.fields(records, "capacitance GATE")
        self.assertEqual(carry_records.liberty_number(float(gate["fall_capacitance"]) / PF), "0.00241517")

    # Latch-only fields: flat D-to-Q as tccq, no hold reference, a pushout
    # hold whose pulse did not capture
    def test_latch_fields(self):
        records = self.carry()
        point = self.fields(records, carry_records.constraint_key("D", "rise", "0.0186", "0.0739"))
        self.assertEqual(carry_records.report_number(float(point["tccq"])), "229.92")
        self.assertEqual(point["tccq_runs"], "1")
        self.assertNotIn("hold_reference", point)
        self.assertEqual(point["pushout_hold_ok"], "1")
        self.assertNotIn("pushout_hold_clock_to_q", point)
        self.assertEqual(carry_records.report_number(float(point["hold_clock_to_q"])), "198.90")
        other = self.fields(records, carry_records.constraint_key("D", "rise", "0.0739", "0.0186"))
        self.assertEqual(other["hold_clock_to_q_missing"], "1")
        self.assertEqual(carry_records.report_number(float(other["pushout_hold_clock_to_q"])), "201.33")
        self.assertEqual(carry_records.liberty_number(float(other["pushout_setup"]) / NS), "0.118457")

    # Side states of a latch pin, each under its own when
    def split_states(self, swapped):
        for role in ("notes", "pushout"):
            text = self.paths[role].read_text()
            for timing_type in ("setup_falling", "hold_falling"):
                head = (f'      timing () {{\n        related_pin : "GATE";\n'
                        f'        timing_type : {timing_type};\n')
                start = text.index(head)
                end = text.index("\n      }\n", start) + len("\n      }\n")
                high, low = (text[start:end].replace(head, head + f'        when : "{when}";\n')
                             for when in ("S", "!S"))
                if role == "notes" and timing_type == "setup_falling":
                    low = low.replace('"0.107178,', '"0.101024,')
                text = text[:start] + (low + high if swapped else high + low) + text[end:]
            self.paths[role].write_text(text)
        rows = self.paths["points"].read_text().splitlines(keepends=True)
        states = [row.replace("D,", f'"D(S={level})",', 1) for row in rows[1:] for level in (1, 0)]
        states[1] = states[1].replace(",107.18,", ",101.02,", 1)
        self.paths["points"].write_text("".join(rows[:1] + states))

    def test_side_states_in_both_group_orders(self):
        for swapped in (False, True):
            with self.subTest(swapped=swapped):
                for role in ("notes", "pushout", "points"):
                    self.restore(role)
                self.split_states(swapped)
                records = self.carry()
                self.assertEqual(len(records), 18 + 8)
                setups = [self.fields(records, carry_records.constraint_key(
                    f"D(S={level})", "rise", "0.0186", "0.0186"))["setup"] for level in (1, 0)]
                self.assertEqual([carry_records.liberty_number(float(value) / NS) for value in setups],
                                 ["0.107178", "0.101024"])

    # Garbled and missing input
    def test_garbled_or_missing_input_fails(self):
        header = ",".join(carry_records.LATCH_DELAY_COLUMNS)
        cases = (
            ("delays", header, ",".join(carry_records.DELAY_COLUMNS),
             ("case_dlatch.delays.csv:1", "related_pin")),
            ("delays", "GATE,Q,cell_fall,2.5074,0.001,", "CLK,Q,cell_fall,2.5074,0.001,",
             ("case_dlatch.delays.csv:28", "Q CLK cell_fall 2.5074 0.001 is not a point")),
            ("delays", "GATE,Q,cell_rise,0.0186,0.3,", "D,Q,cell_rise,0.0186,0.3,",
             ("case_dlatch.delays.csv:19", "given twice")),
            ("delays", "GATE,Q,fall_transition,2.5074,0.3,694.19,-,-,\n", "",
             ("no row for Q GATE fall_transition 2.5074 0.3",)),
            ("delays", "D,Q,cell_rise,2.5074,0.001,445.61,", "D,Q,cell_rise,2.5074,0.001,445.67,",
             ("case_dlatch.delays.csv:4", "445.67", "0.445613")),
            ("points", ",-74.44,0,none,", ",-,0,none,", ("case_dlatch.points.csv:3", "none")),
            ("points", ",-74.44,0,none,", ",-74.44,0,nome,", ("case_dlatch.points.csv:3", "nome")),
            ("points", "252.76,-,-87.15,", "252.76,211.96,-87.15,",
             ("case_dlatch.points.csv:2", "hold_reference_ps")),
            ("notes", "timing_type : setup_falling;", "timing_type : setup_rising;",
             ("case_latch_notes.lib:", "setup_rising of D on the latch")),
            ("notes", 'related_pin : "D";', 'related_pin : "GATE";',
             ("case_latch_notes.lib:", "no data input")),
            ("pushout", "    latch (IQ,IQN) {", "    ff (IQ,IQN) {",
             ("differ on whether case_dlatch is a latch",)),
        )
        for role, old, new, words in cases:
            with self.subTest(role=role, new=new):
                self.restore(role)
                self.edit(role, old, new)
                self.assertFails(*words)
                self.restore(role)
        self.paths["delays"].unlink()
        self.assertFails("cannot read report table", "case_dlatch.delays.csv")

class CarryScanRecords(CaseFiles, unittest.TestCase):
    """A scan flip-flop whose SCE holds one group per side state."""
    CELL = "case_sdff"
    FILES = SCAN_FILES

    def group_span(self, text, timing_type, state):
        head = f'        timing_type : {timing_type};\n        when : "{WHENS[state]}";\n'
        start = text.rindex("      timing () {\n", 0, text.index(head))
        return start, text.index("\n      }\n", start) + len("\n      }\n")

    def edit_group(self, role, timing_type, state, old, new):
        text = self.paths[role].read_text()
        start, end = self.group_span(text, timing_type, state)
        group = text[start:end]
        self.assertEqual(group.count(old), 1, f"'{old}' is not once in the {timing_type} group of {state}")
        self.paths[role].write_text(text[:start] + group.replace(old, new) + text[end:])

    def remove_table(self, role, timing_type, state, name):
        text = self.paths[role].read_text()
        start, end = self.group_span(text, timing_type, state)
        table = text.index(f"        {name} (", start, end)
        close = text.index("          );\n        }\n", table) + len("          );\n        }\n")
        self.paths[role].write_text(text[:table] + text[close:])

    def remove_group(self, role, timing_type, state):
        text = self.paths[role].read_text()
        start, end = self.group_span(text, timing_type, state)
        self.paths[role].write_text(text[:start] + text[end:])

    def swap_groups(self, role, timing_type):
        text = self.paths[role].read_text()
        first = self.group_span(text, timing_type, DATA_HIGH)
        second = self.group_span(text, timing_type, SCAN_HIGH)
        self.assertEqual(first[1], second[0])
        self.paths[role].write_text(text[:first[0]] + text[second[0]:second[1]] + text[first[0]:first[1]]
                                    + text[second[1]:])

    def key(self, state, edge="rise", data="0.0186", clock="0.0186"):
        return carry_records.constraint_key(state, edge, data, clock)

    # Each state from its own tables
    def test_states_take_own_digits(self):
        records = self.carry()
        self.assertEqual(len(records), 16 + 4 + 4)
        rows = carry_records.csv_rows(self.paths["points"], carry_records.POINT_COLUMNS)
        states = carry_records.side_states(rows)
        self.assertEqual(states, {"SCE": {DATA_HIGH: {"D": "1", "SCD": "0"},
                                          SCAN_HIGH: {"D": "0", "SCD": "1"}}})
        for field, kind, timing_type in carry_records.TABLE_FIELDS:
            library = carry_records.Library(self.paths[kind], self.CELL)
            points = library.constraint_points(timing_type, states)
            self.assertEqual(len(points), 16)
            for (label, edge, data, clock), (text, _) in points.items():
                fields = self.fields(records, self.key(label, edge, data, clock))
                self.assertEqual(carry_records.liberty_number(float(fields[field]) / NS), text)
                self.assertEqual(fields[field + "_ok"], "1")

            # The states differ at every point, and neither is the larger throughout
            pairs = [(float(points[point][0]), float(points[(SCAN_HIGH,) + point[1:]][0]))
                     for point in points if point[0] == DATA_HIGH]
            self.assertEqual(len(pairs), 8)
            self.assertTrue(all(first != second for first, second in pairs))
            self.assertTrue(any(first > second for first, second in pairs))
            self.assertTrue(any(first < second for first, second in pairs))

        setups = [self.fields(records, self.key(state))["setup"] for state in (DATA_HIGH, SCAN_HIGH)]
        self.assertEqual([carry_records.liberty_number(float(value) / NS) for value in setups],
                         ["0.131846", "0.124517"])

    def test_group_order(self):
        records = self.carry()
        for role in ("notes", "pushout"):
            for timing_type in ("setup_rising", "hold_rising"):
                self.swap_groups(role, timing_type)
            text = self.paths[role].read_text()
            self.assertLess(text.index(f'when : "{WHENS[SCAN_HIGH]}"'),
                            text.index(f'when : "{WHENS[DATA_HIGH]}"'))
        self.assertEqual(self.carry(), records)

    # Rounding limits against the state's own table, whose neighbour state
    # holds 0.131846 at the same point
    def test_state_just_past_report_rounding(self):
        for library, agrees in (("0.124525", True), ("0.124526", False),
                                ("0.124515", True), ("0.124514", False)):
            with self.subTest(library=library):
                self.restore("notes")
                self.edit_group("notes", "setup_rising", SCAN_HIGH, '"0.124517,', f'"{library},')
                if agrees:
                    self.carry()
                else:
                    self.assertFails("case_sdff.points.csv:10", "124.52", library)

    def test_other_state_digits_fail(self):
        self.edit("points", f'"{SCAN_HIGH}",rise,0.0186,0.0186,291.74,99.95,124.52,',
                  f'"{SCAN_HIGH}",rise,0.0186,0.0186,291.74,99.95,131.85,')
        self.assertFails("case_sdff.points.csv:10", "131.85", "0.124517")

    # A table left out of every state comes from the report alone
    def test_left_out_table_of_every_state(self):
        for state in WHENS:
            self.remove_table("notes", "setup_rising", state, "rise_constraint")
        records = self.carry()
        for state, value in ((DATA_HIGH, "131.85"), (SCAN_HIGH, "124.52")):
            fields = self.fields(records, self.key(state))
            self.assertEqual(fields["setup"], carry_records.number17(float(f"{value}e-12")))
            self.assertEqual(fields["setup_at_window_end"], "0")
        fields = self.fields(records, self.key(SCAN_HIGH, "fall"))
        self.assertEqual(carry_records.liberty_number(float(fields["setup"]) / NS), "0.129604")

    # Conditions that name no state, or one state twice
    def test_conditions_fail(self):
        lacking = ("setup_rising of SCE has no when", f"side states {DATA_HIGH}, {SCAN_HIGH}")
        twice = ("setup_rising given twice on SCE for " + DATA_HIGH,)
        cases = (
            ((DATA_HIGH, SCAN_HIGH), '        when : "{when}";\n        sdf_cond : "{sdf_cond}";\n', "",
             lacking),
            ((SCAN_HIGH,), '        when : "!D & SCD";\n', "", lacking),
            ((SCAN_HIGH,), '"!D & SCD";\n        sdf_cond : "D == 1\'b0 && SCD == 1\'b1"',
             '"D & !SCD";\n        sdf_cond : "D == 1\'b1 && SCD == 1\'b0"', twice),
            ((SCAN_HIGH,), '"!D & SCD";\n        sdf_cond : "D == 1\'b0 && SCD == 1\'b1"',
             '"!SCD & D";\n        sdf_cond : "SCD == 1\'b0 && D == 1\'b1"', twice),
            ((SCAN_HIGH,), '"!D & SCD";\n        sdf_cond : "D == 1\'b0 && SCD == 1\'b1"',
             '"D & SCD";\n        sdf_cond : "D == 1\'b1 && SCD == 1\'b1"',
             ("when 'D & SCD' of setup_rising on SCE names none of its side states",)),
            ((SCAN_HIGH,), '"!D & SCD";\n        sdf_cond : "D == 1\'b0 && SCD == 1\'b1"',
             '"!D";\n        sdf_cond : "D == 1\'b0"', ("when '!D'", "names none")),
            ((SCAN_HIGH,), '"!D & SCD";\n        sdf_cond : "D == 1\'b0 && SCD == 1\'b1"',
             '"!D & SCD & CLK";\n        sdf_cond : "D == 1\'b0 && SCD == 1\'b1 && CLK == 1\'b1"',
             ("when '!D & SCD & CLK'", "names none")),
            ((SCAN_HIGH,), '"!D & SCD"', '"!D | SCD"', ("when '!D | SCD' is not a conjunction",)),
            ((SCAN_HIGH,), '"!D & SCD"', '"!D & SCD & D"', ("when '!D & SCD & D' names D twice",)),
            ((SCAN_HIGH,), "D == 1'b0 && SCD == 1'b1", "D == 1'b1 && SCD == 1'b1",
             ("sdf_cond 'D == 1'b1 && SCD == 1'b1'", "other levels than its when '!D & SCD'")),
            ((SCAN_HIGH,), "D == 1'b0 && SCD == 1'b1", "D = 1'b0 && SCD == 1'b1", ("is not a conjunction",)),
        )
        for states, old, new, words in cases:
            with self.subTest(new=new or old):
                self.restore("notes")
                for state in states:
                    self.edit_group("notes", "setup_rising", state,
                                    old.format(when=WHENS[state], sdf_cond=SDF_CONDS[state]), new)
                self.assertFails("case_scan_notes.lib:", *words)

    # A state or one state's table missing from the library
    def test_missing_group_or_table_fails(self):
        for state, other in ((SCAN_HIGH, DATA_HIGH), (DATA_HIGH, SCAN_HIGH)):
            with self.subTest(state=state):
                self.restore("pushout")
                self.remove_group("pushout", "hold_rising", state)
                self.assertFails("case_scan_pushout.lib:", f"hold_rising of SCE has no group for {state}, "
                                 f"but has one for {other}")
        self.restore("pushout")
        self.remove_table("notes", "hold_rising", DATA_HIGH, "fall_constraint")
        self.assertFails("case_scan_notes.lib:", f"hold_rising of {DATA_HIGH} has no fall_constraint, "
                         f"but {SCAN_HIGH} has one")

    # Garbled and missing input
    def test_garbled_or_missing_input_fails(self):
        row = f'"{DATA_HIGH}",rise,0.0186,0.0186,'
        for new, words in ((row.replace("D=1", "D=2"),
                            ("case_sdff.points.csv:2", "not a pin or a side state")),
                           (row.replace("SCD=0", "D=0"), ("case_sdff.points.csv:2", "names D twice")),
                           ('"SCE()",rise,0.0186,0.0186,', ("case_sdff.points.csv:2", "'SCE()'")),
                           (row.replace("D=1,SCD=0", "SCD=0,D=1"),
                            ("case_sdff.points.csv:3", "the same side levels as SCE(SCD=0,D=1)"))):
            with self.subTest(new=new):
                self.restore("points")
                self.edit("points", row, new)
                self.assertFails(*words)

        self.restore("points")
        rows = self.paths["points"].read_text().splitlines(keepends=True)
        self.paths["points"].write_text("".join(rows[:9]))
        self.assertFails("case_scan_notes.lib:", "when '!D & SCD'",
                         f"names none of its side states {DATA_HIGH}")

        self.restore("points")
        self.edit_group("notes", "setup_rising", SCAN_HIGH, '"0.124517, 0.118264"', '"0.124517"')
        self.assertFails("case_scan_notes.lib:", "values")
        self.paths["notes"].unlink()
        self.assertFails("cannot read library", "case_scan_notes.lib")

    def test_command(self):
        out = self.folder / "out.tsv"
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(carry_records.main(self.arguments(out)), 0)
        self.assertIn("24 records (16 constraint, 4 delay, 4 capacitance, 0 clear and preset)",
                      printed.getvalue())
        self.assertEqual(len(out.read_text().splitlines()), 24)


if __name__ == "__main__":
    unittest.main()
