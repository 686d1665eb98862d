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


class CarryRecords(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="carry_"))
        self.paths = {role: self.folder / name for role, name in FILES.items()}
        for role in FILES:
            self.restore(role)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def restore(self, role):
        shutil.copy(CASES / FILES[role], self.paths[role])

    def edit(self, role, old, new):
        text = self.paths[role].read_text()
        self.assertEqual(text.count(old), 1, f"'{old}' is not once in {FILES[role]}")
        self.paths[role].write_text(text.replace(old, new))

    def carry(self):
        records, _ = carry_records.carry("case_dff", *(str(self.paths[role]) for role in FILES))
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
        for (output, table, slew, load), (text, _) in notes.delay_points().items():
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

    # Side states: the library holds the larger value
    def side_states(self, first, second):
        text = self.paths["points"].read_text().splitlines(keepends=True)
        row = text[1]
        states = [row.replace("D,rise,", f'"D(S={state})",rise,', 1).replace(",117.07,", f",{value},", 1)
                  for state, value in ((0, first), (1, second))]
        self.paths["points"].write_text("".join([text[0]] + states + text[2:]))
        records = self.carry()
        return [self.fields(records, carry_records.constraint_key(f"D(S={state})", "rise", "0.0186",
                                                                   "0.0186"))
                for state in (0, 1)]

    def test_larger_side_state_takes_library_digits_in_both_orders(self):
        for first, second in (("117.07", "110.50"), ("110.50", "117.07")):
            with self.subTest(first=first, second=second):
                self.restore("points")
                fields = self.side_states(first, second)
                values = [float(entry["setup"]) / NS for entry in fields]
                self.assertEqual(carry_records.liberty_number(max(values)), "0.117074")
                self.assertEqual(sorted(carry_records.report_number(float(entry["setup"]))
                                        for entry in fields), ["110.50", "117.07"])

    def test_side_state_above_library_fails(self):
        with self.assertRaises(CarryError) as caught:
            self.side_states("117.07", "117.20")
        self.assertIn("117.074", str(caught.exception).replace("0.117074", "117.074"))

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

    def test_command_fails(self):
        self.paths["delays"].unlink()
        arguments = ["--cell", "case_dff", "--out", str(self.folder / "out.tsv")]
        for role in FILES:
            arguments += [f"--{role}", str(self.paths[role])]
        with contextlib.redirect_stderr(io.StringIO()) as error:
            self.assertNotEqual(carry_records.main(arguments), 0)
        self.assertIn("case_dff.delays.csv", error.getvalue())
        self.assertFalse((self.folder / "out.tsv").exists())


if __name__ == "__main__":
    unittest.main()
