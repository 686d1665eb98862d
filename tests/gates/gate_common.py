# ----------------------------------------------------------------------------
# gate_common.py -- numbers, files and runs shared by the gates
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
import unittest
from decimal import Decimal
from pathlib import Path

EDGES     = ("rise", "fall")
PS_PER_NS = Decimal(1000)


class GateError(Exception):
    pass


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
NUMBER_RE = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def number(text, what):
    """Plain decimal number kept exact, so that a bound holds to the digit."""
    if not NUMBER_RE.fullmatch(text):
        raise GateError(f"{what} '{text}' is not a number")
    return Decimal(text)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def data_lines(text, columns, source):
    """Lines below the header, which must name the columns in order."""
    lines = text.splitlines()
    if not lines:
        raise GateError(f"{source}: empty file")
    header = [field.strip() for field in lines[0].split(",")]
    if header != list(columns):
        raise GateError(f"{source}: header '{lines[0]}' is not '{','.join(columns)}'")
    return lines[1:]


def row_fields(line, columns, where):
    fields = [field.strip() for field in line.split(",")]
    if len(fields) != len(columns):
        raise GateError(f"{where}: {len(fields)} fields where {len(columns)} are expected")
    return fields


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise GateError(f"cannot read {what} {path}: {error.strerror}")


def readable_library(name):
    liberty = Path(name).resolve()
    if not liberty.is_file() or not os.access(liberty, os.R_OK):
        raise GateError(f"cannot read library {name}")
    return liberty


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return f": {lines[-1]}" if lines else ""


def sta_environment(liberty, cell, clock_pin, points, **extra):
    """Environment of one query script run. STA_ settings of the caller are
    dropped, so that none leaks into the script."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("STA_")}
    env.update({
        "STA_LIBERTY":   str(liberty),
        "STA_CELL":      cell,
        "STA_CLOCK_PIN": clock_pin,
        "STA_POINTS":    " ".join(points),
    })
    env.update(extra)
    return env


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def positive_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number")
    if value < 1:
        raise argparse.ArgumentTypeError("at least one job")
    return value


def run_gate(name, gate, options, start_failure="0 passed, 1 failed"):
    """Exit status of a gate, which returns its passed and failed counts.
    A gate that cannot start is reported as one failure with status 2."""
    try:
        passed, failed = gate(options)
    except GateError as error:
        print(f"{name}: {error}", file=sys.stderr)
        print(start_failure)
        return 2
    return 0 if failed == 0 and passed > 0 else 1


def run_tests(module):
    """Runs a test module's cases and prints its tally. A skipped case
    counts as failed, and a module without cases fails."""
    suite = unittest.defaultTestLoader.loadTestsFromModule(module)
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors) + len(result.skipped)
    passed = result.testsRun - failed
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1
