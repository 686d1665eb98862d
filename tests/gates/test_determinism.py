#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_determinism.py -- rerun record comparison
# ----------------------------------------------------------------------------
import io
import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import determinism  # noqa: E402
from gate_common import GateError  # noqa: E402

CONSTRAINT = "constraint D rise 1.86e-11 1.86e-11\tsetup=1.1707e-10\tsetup_ok=1"
DELAY      = "delay Q 1.86e-11 1e-15\tcell_fall=1.9e-10\tcell_rise=2.1e-10"
OTHER      = "delay Q_N 1.86e-11 1e-15\tcell_fall=2.0e-10\tcell_rise=2.2e-10"
SAMPLE     = "\n".join([CONSTRAINT, OTHER, DELAY]) + "\n"


def compared(rerun, sample=SAMPLE, expected=2):
    out = io.StringIO()
    same, differ = determinism.compare(rerun, sample, expected, out)
    return same, differ, out.getvalue()


class CompareTest(unittest.TestCase):
    def test_identical_records_pass(self):
        same, differ, _ = compared(f"{DELAY}\n{CONSTRAINT}\n")
        self.assertEqual((same, differ), (2, 0))

    def test_one_digit_differs_in_either_file(self):
        changed = CONSTRAINT.replace("1.1707e-10", "1.1708e-10")
        same, differ, text = compared(f"{changed}\n{DELAY}\n")
        self.assertEqual((same, differ), (1, 1))
        self.assertIn("setup: 1.1708e-10 against 1.1707e-10", text)
        same, differ, _ = compared(f"{CONSTRAINT}\n{DELAY}\n", SAMPLE.replace("1.1707e-10", "1.1708e-10"))
        self.assertEqual((same, differ), (1, 1))

    def test_field_missing_on_either_side_fails(self):
        shorter = CONSTRAINT.replace("\tsetup_ok=1", "")
        self.assertEqual(compared(f"{shorter}\n{DELAY}\n")[:2], (1, 1))
        self.assertEqual(compared(f"{CONSTRAINT}\n{DELAY}\n", SAMPLE.replace("\tsetup_ok=1", ""))[:2], (1, 1))

    def test_key_missing_from_the_sample_fails(self):
        same, differ, text = compared(f"{CONSTRAINT}\n{DELAY}\n", CONSTRAINT + "\n")
        self.assertEqual((same, differ), (1, 1))
        self.assertIn("not in the sample", text)

    def test_count_other_than_the_job_list_fails(self):
        with self.assertRaises(GateError):
            compared(f"{CONSTRAINT}\n")
        with self.assertRaises(GateError):
            compared("")

    def test_garbled_or_repeated_lines_fail(self):
        with self.assertRaises(GateError):
            compared(f"{CONSTRAINT}\nno fields here\n")
        with self.assertRaises(GateError):
            compared(f"{CONSTRAINT}\n{DELAY}\n", SAMPLE + DELAY + "\n")

    def test_job_count_skips_comments_and_blank_lines(self):
        self.assertEqual(determinism.job_count("# jobs\n\nconstraint D rise 1 1\ndelay Q 1 1 # end\n"), 2)


class GateTest(unittest.TestCase):
    def fake_slipcq(self, folder, body):
        path = Path(folder, "slipcq")
        path.write_text("#!/bin/sh\n" + body)
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
        return path

    def run_gate(self, body, sample=SAMPLE, records=True):
        with tempfile.TemporaryDirectory() as folder:
            slipcq = self.fake_slipcq(folder, body)
            jobs = Path(folder, "jobs.txt")
            jobs.write_text("constraint D rise 0.0186 0.0186\ndelay Q 0.0186 0.001\n")
            sample_path = Path(folder, "sample.tsv")
            if records:
                sample_path.write_text(sample)
            argv = ["--slipcq", str(slipcq), "--records", str(sample_path), "--work",
                    str(Path(folder, "work")), "--jobs", str(jobs)]
            with open(os.devnull, "w") as quiet:
                stdout, stderr = sys.stdout, sys.stderr
                sys.stdout = sys.stderr = quiet
                try:
                    return determinism.main(argv)
                finally:
                    sys.stdout, sys.stderr = stdout, stderr

    def test_matching_rerun_passes(self):
        body = f"printf '{CONSTRAINT}\\n{DELAY}\\n'\n".replace("\t", "\\t")
        self.assertEqual(self.run_gate(body), 0)

    def test_differing_rerun_fails(self):
        body = f"printf '{CONSTRAINT}\\n{DELAY}\\n'\n".replace("\t", "\\t").replace("2.1e-10", "2.2e-10")
        self.assertEqual(self.run_gate(body), 1)

    def test_failing_rerun_fails(self):
        body = f"printf '{CONSTRAINT}\\n{DELAY}\\n'\nexit 1\n".replace("\t", "\\t")
        self.assertEqual(self.run_gate(body), 2)

    def test_missing_sample_records_fail(self):
        self.assertEqual(self.run_gate("exit 0\n", records=False), 2)


if __name__ == "__main__":
    unittest.main()
