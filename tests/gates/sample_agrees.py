#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sample_agrees.py -- fresh CI sample against the committed full libraries
# ----------------------------------------------------------------------------
import argparse
import sys
from decimal import Decimal
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))

from arc_record import (LIBRARY_KINDS, PENDING, pending_key, read_libraries,  # noqa: E402
                        read_pending, written_arcs)
from gate_common import GateError, run_gate  # noqa: E402

LEFT_OUT = "left out"


# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------
def paired(sample_names, full_names):
    """Sample and full library of each kind, notes first. Both of a pair
    must carry the same library name, so that one corner is compared."""
    sample = {library.kind: library for library in read_libraries(sample_names)}
    full = {library.kind: library for library in read_libraries(full_names)}
    pairs = []
    for kind in LIBRARY_KINDS:
        if kind not in sample:
            raise GateError(f"no {kind} library among the sample libraries "
                            f"{', '.join(sample_names)}")
        if kind not in full:
            raise GateError(f"no {kind} library among the full libraries "
                            f"{', '.join(full_names)}")
        if sample[kind].name != full[kind].name:
            raise GateError(f"sample library {sample[kind].name} and full library "
                            f"{full[kind].name} are not the same {kind} library")
        pairs.append((sample[kind], full[kind]))
    return pairs


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
class Outcome:
    def __init__(self, points=0, differ=0, first=None, problem=None):
        self.points = points
        self.differ = differ
        self.first = first
        self.problem = problem

    @property
    def passed(self):
        return self.problem is None and self.differ == 0


def positions(mine, theirs, axis):
    """Position in the full axis of each sample index value, compared as
    decimal numbers, or the first sample value that the full axis lacks."""
    where = {Decimal(value): position for position, value in enumerate(theirs)}
    found = []
    for value in mine:
        if Decimal(value) not in where:
            return None, (f"index_{axis} {value} of the sample is not on the full axis "
                          f"{', '.join(theirs)}")
        found.append(where[Decimal(value)])
    return found, None


def compare(sample, full):
    """Every state group of a sample table against the full table's group
    under the same when, point by point."""
    whens = [group.when for group in sample.groups]
    theirs = [group.when for group in full.groups]
    if whens != theirs:
        return Outcome(problem=f"groups when {shown_whens(whens)} of the sample are when "
                               f"{shown_whens(theirs)} in the full library")
    total = Outcome()
    for mine, written in zip(sample.groups, full.groups):
        outcome = compare_group(mine, written)
        if outcome.problem:
            return outcome
        total.points += outcome.points
        total.differ += outcome.differ
        if outcome.first and not total.first:
            total.first = outcome.first + (f' when "{mine.when}"' if mine.when else "")
    return total


def shown_whens(whens):
    return ", ".join("-" if when is None else f'"{when}"' for when in whens)


def compare_group(sample, full):
    """Every point of a sample table against the same point of the full
    table, value by value as printed."""
    if sample.variables != full.variables:
        return Outcome(problem=f"variables {', '.join(sample.variables)} of the sample are "
                               f"{', '.join(full.variables)} in the full library")
    if len(sample.index) not in (1, 2):
        return Outcome(problem=f"table of {len(sample.index)} axes is not compared")

    # Rows follow index_1 and columns the last index
    found = []
    for axis, (mine, theirs) in enumerate(zip(sample.index, full.index), 1):
        places, problem = positions(mine, theirs, axis)
        if problem:
            return Outcome(problem=problem)
        found.append(places)
    rows = found[0] if len(found) == 2 else [0]
    columns = found[-1]
    labels_1 = sample.index[0] if len(found) == 2 else [None]
    labels_2 = sample.index[-1]

    outcome = Outcome()
    for row, (sample_row, full_row) in enumerate(zip(sample.values, rows)):
        for column, (value, full_column) in enumerate(zip(sample_row, columns)):
            outcome.points += 1
            written = full.values[full_row][full_column]
            if value == written:
                continue
            outcome.differ += 1
            if outcome.first is None:
                point = ",".join(label for label in (labels_1[row], labels_2[column]) if label)
                outcome.first = f"at {point} sample {value} full {written}"
    return outcome


def listed(table, pending):
    """Pending reason of a table that the full library leaves out, or None."""
    reason = pending.get(pending_key(table.arc, table.criterion))
    return reason if reason is not None and reason.startswith(LEFT_OUT) else None


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def check(options, out=None):
    out = out or sys.stdout
    pairs = paired(options.sample, options.full)
    pending = read_pending(options.pending)

    tables = values = differ = failed = passed = 0
    for sample, full in pairs:
        held = written_arcs([full])
        cells = {table.cell for table in full.tables}
        for table in sample.tables:
            tables += 1
            head = f"{sample.kind} {table.arc} {table.criterion}"
            if table.cell not in cells:
                failed += 1
                print(f"FAIL {head} 0 points: cell {table.cell} is not in {full.path}", file=out)
                continue
            if table.key not in held:
                reason = listed(table, pending)
                if reason is None:
                    failed += 1
                    print(f"FAIL {head} 0 points: table is not in {full.path}, and "
                          f"{pending_key(table.arc, table.criterion)} is not pending as "
                          f"{LEFT_OUT}", file=out)
                else:
                    print(f"LISTED {head}: {reason}", file=out)
                continue

            outcome = compare(table, held[table.key][0])
            values += outcome.points
            differ += outcome.differ
            if outcome.passed:
                passed += 1
                print(f"PASS {head} {outcome.points} points", file=out)
                continue
            failed += 1
            if outcome.problem:
                print(f"FAIL {head} 0 points: {outcome.problem}", file=out)
            else:
                print(f"FAIL {head} {outcome.points} points, {outcome.differ} differ, first "
                      f"{outcome.first}", file=out)

    if passed + failed == 0:
        failed += 1
        print("FAIL no table of the sample is compared", file=out)
    print(f"{tables} tables, {values} values, {differ} differ, {failed} failed", file=out)
    return passed, failed


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Checks that every table value of a fresh sample prints as the full "
                    "library prints it at the same index point.")
    parser.add_argument("--sample", required=True, nargs=2, metavar=("NOTES", "PUSHOUT"),
                        help="notes and pushout libraries of the fresh sample")
    parser.add_argument("--full", required=True, nargs=2, metavar=("NOTES", "PUSHOUT"),
                        help="notes and pushout libraries on the full grid")
    parser.add_argument("--pending", default=PENDING,
                        help="pending list, whose left-out rows excuse a missing table")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    return run_gate("sample_agrees", check, options, "0 tables, 0 values, 0 differ, 1 failed")


if __name__ == "__main__":
    sys.exit(main())
