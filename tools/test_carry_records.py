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
