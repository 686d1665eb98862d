#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# determinism.py -- one-worker rerun against the sample's records
# ----------------------------------------------------------------------------
import argparse
import subprocess
import sys
from pathlib import Path

from gate_common import GateError, last_line, read_text, run_gate

ROOT = Path(__file__).resolve().parents[2]

JOBS       = ROOT / "tests" / "cases" / "determinism" / "jobs.txt"
CORNER     = ROOT / "corners" / "typ.toml"
CELL_FILE  = ROOT / "cells" / "sg13g2_dfrbp_1.toml"
TIME_LIMIT = 1800   # s for the rerun


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def record_lines(text, source):
    """Record lines by key. A line without a key and fields, or a key given
    twice, is an error."""
    lines = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line:
            continue
        key, tab, fields = line.partition("\t")
        if not key or not tab or "=" not in fields:
            raise GateError(f"{source}:{number}: garbled record line")
        if key in lines:
            raise GateError(f"{source}:{number}: record '{key}' given twice")
        lines[key] = line
    return lines


def job_count(text):
    return sum(1 for line in text.splitlines() if line.split("#", 1)[0].strip())


def first_difference(rerun, sample):
    """Name of the first field whose text differs, or the key itself."""
    rerun_fields = dict(part.split("=", 1) for part in rerun.split("\t")[1:])
    sample_fields = dict(part.split("=", 1) for part in sample.split("\t")[1:])
    for name in sorted(set(rerun_fields) | set(sample_fields)):
        if rerun_fields.get(name) != sample_fields.get(name):
            return f"{name}: {rerun_fields.get(name, '(none)')} against {sample_fields.get(name, '(none)')}"
    return "field order"


def compare(rerun_text, sample_text, expected, out=None):
    out = out or sys.stdout
    rerun = record_lines(rerun_text, "rerun")
    sample = record_lines(sample_text, "sample records")
    if len(rerun) != expected:
        raise GateError(f"{len(rerun)} rerun records where {expected} jobs were named")

    same = differ = 0
    for key, line in rerun.items():
        if key not in sample:
            print(f"FAIL {key}: not in the sample's records", file=out)
            differ += 1
        elif line != sample[key]:
            print(f"FAIL {key}: {first_difference(line, sample[key])}", file=out)
            differ += 1
        else:
            print(f"PASS {key}", file=out)
            same += 1
    print(f"{same} passed, {differ} failed", file=out)
    return same, differ


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Reruns a fixed job list on one worker and compares its records "
                    "byte for byte with the same jobs of the sample run.")
    parser.add_argument("--slipcq", required=True, help="slipcq binary")
    parser.add_argument("--records", required=True, help="records of the sample run")
    parser.add_argument("--work", required=True, help="run root of the rerun")
    parser.add_argument("--jobs", default=JOBS, help="job list")
    parser.add_argument("--grid", default="sample")
    return parser.parse_args(argv)


def gate(options):
    jobs_text = read_text(options.jobs, "job list")
    sample_text = read_text(options.records, "sample records")
    work = Path(options.work)
    work.mkdir(parents=True, exist_ok=True)
    command = [str(options.slipcq), "rerun", "--corner", str(CORNER), "--cell", str(CELL_FILE),
               "--grid", options.grid, "--jobs", str(options.jobs), "--run-root", str(work),
               "--workers", "1"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIME_LIMIT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise GateError(f"slipcq rerun timed out after {TIME_LIMIT} s")
    except OSError as error:
        raise GateError(f"cannot start {options.slipcq}: {error.strerror}")
    (work / "rerun.records.tsv").write_text(result.stdout)
    if result.returncode != 0:
        raise GateError(f"slipcq rerun exit {result.returncode}{last_line(result.stderr)}")
    return compare(result.stdout, sample_text, job_count(jobs_text))


def main(argv=None):
    return run_gate("determinism", gate, arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
