#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_pending.py -- prints the pending list and rejects accuracy gates
# ----------------------------------------------------------------------------
import re
import sys

# Accuracy gates never stand on the list: kit median, unseen points, timed
# paths, and sign-off's delay, slew and reference checks
GATES = re.compile(r"(^|[:/_ -])(reference|median|unseen|timed[ _-]?paths?)($|[:/_ -])",
                   re.IGNORECASE)
GATE_CHECKS = {"reference", "arcs"}
KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/-]+){1,2}$")


def read_rows(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise ValueError(f"line {number}: not 'KEY reason': {line!r}")
        rows.append((number, parts[0], parts[1]))
    return rows


# A model part left out of the written library (a cell, arc or corner)
# stands on the list with its measured error, which may name the gate that
# it missed; the gate itself never does.
LEFT_OUT = {"cell", "arc", "corner"}


def gate_rows(rows):
    bad = []
    for number, key, reason in rows:
        check = key.split(":")[1].lower()
        if check in GATE_CHECKS or GATES.search(key):
            bad.append((number, key, reason))
        elif check not in LEFT_OUT and GATES.search(reason):
            bad.append((number, key, reason))
    return bad


def main(argv):
    path = argv[1] if len(argv) > 1 else "signoff/pending"
    try:
        with open(path, encoding="utf-8") as handle:
            rows = read_rows(handle.read())
    except (OSError, ValueError) as error:
        print(f"FAIL pending: {error}")
        return 1

    print(f"Pending list {path}, {len(rows)} rows:")
    for _, key, reason in rows:
        print(f"  {key:44s} {reason}")
    bad = gate_rows(rows)
    for number, key, _ in bad:
        print(f"FAIL pending: line {number} names an accuracy gate: {key}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
