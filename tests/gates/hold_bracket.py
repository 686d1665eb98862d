#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hold_bracket.py -- holds far below zero found inside the bracket
# ----------------------------------------------------------------------------
import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "hold_bracket.csv"


class CaseError(Exception):
    pass


def read_csv(path, columns):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CaseError(f"{path}: {error}")
    rows = list(csv.DictReader(text.splitlines()))
    if not rows:
        raise CaseError(f"{path}: no rows")
    for number, row in enumerate(rows, 2):
        if None in row or any(row.get(column) in (None, "") for column in columns):
            raise CaseError(f"{path}:{number}: garbled row")
    return rows


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise CaseError(f"{where}: '{text}' is not a number")


def judge(cases, points):
    """One (passed, line) per case. A point that is missing, failed or
    flagged at a window end fails."""
    results = []
    for case in cases:
        key = (number(case["data_slew_ns"], "case"), number(case["clock_slew_ns"], "case"),
               case["edge"])
        bound = number(case["hold_below_ps"], "case")
        name = f"hold_{key[2]} {key[0]:g}/{key[1]:g}"
        found = [row for row in points
                 if (number(row["data_slew_ns"], "points"), number(row["clock_slew_ns"], "points"),
                     row["edge"]) == key]
        if len(found) != 1:
            results.append((False, f"FAIL {name}: {len(found)} rows in the points report"))
            continue
        row = found[0]
        if row["glitch_hold_ps"] in ("", "-") or row["hold_at_window_end"] != "0":
            results.append((False, f"FAIL {name}: no hold, or a hold at a window end"))
            continue
        hold = number(row["glitch_hold_ps"], "points")
        verdict = hold < bound
        results.append((verdict, f"{'PASS' if verdict else 'FAIL'} {name}: {hold:.2f} ps, "
                                 f"must lie below {bound:g} ps"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Holds that need the full hold bracket.")
    parser.add_argument("points", help="points report of a characterization")
    parser.add_argument("--cases", default=str(CASES))
    args = parser.parse_args(argv)
    try:
        cases = read_csv(args.cases, ("data_slew_ns", "clock_slew_ns", "edge", "hold_below_ps"))
        points = read_csv(args.points, ("data_slew_ns", "clock_slew_ns", "edge"))
        results = judge(cases, points)
    except CaseError as error:
        print(f"FAIL {error}")
        print("0 passed, 1 failed")
        return 1
    for _, line in results:
        print(line)
    passed = sum(1 for verdict, _ in results if verdict)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
