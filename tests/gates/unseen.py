#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# unseen.py -- direct runs against OpenSTA between grid points
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import functools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

from gate_common import (EDGES, PS_PER_NS, GateError, data_lines, last_line, number,
                         positive_count, read_text, readable_library, row_fields, run_gate,
                         sta_environment)

ROOT = Path(__file__).resolve().parents[2]

CONSTRAINT_CASES  = ROOT / "tests" / "cases" / "unseen_constraint.csv"
DELAY_CASES       = ROOT / "tests" / "cases" / "unseen_delay.csv"
QUERY_CONSTRAINTS = ROOT / "sta" / "query_constraints.tcl"
QUERY_DELAYS      = ROOT / "sta" / "query_delays.tcl"
CORNER            = ROOT / "corners" / "typ.toml"
CELLS             = ROOT / "cells"
PENDING           = ROOT / "signoff" / "pending"

# ----------------------------------------------------------------------------
# Pass limits
# ----------------------------------------------------------------------------
CONSTRAINT_BOUND_PS = Decimal("5")      # every setup and hold criterion
DELAY_SHARE         = Decimal("0.05")   # of the direct delay or transition
DELAY_FLOOR_PS      = Decimal("2")

SLIPCQ_TIME_LIMIT = 1800   # s for one slipcq run
STA_TIME_LIMIT    = 300    # s for one OpenSTA run

# slipcq search, criterion, Liberty check and library
SEARCHES = (
    ("setup",         "min_dq",        "setup", "notes"),
    ("hold",          "glitch",        "hold",  "notes"),
    ("pushout_setup", "pushout_setup", "setup", "pushout"),
    ("pushout_hold",  "pushout_hold",  "hold",  "pushout"),
)
LIBRARIES = ("notes", "pushout")
CRITERIA  = (("min_dq", "ps"), ("glitch", "ps"), ("pushout_setup", "ps"),
             ("pushout_hold", "ps"), ("delay", "%"))
CHECK_NAMES      = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
DELAY_QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

CONSTRAINT_COLUMNS = ("cell", "pin", "data_slew_ns", "clock_slew_ns", "edge")
DELAY_COLUMNS      = ("cell", "related_pin", "outputs", "slew_ns", "load_pf")

EDGE_WORDS = {"rise": "rising", "fall": "falling"}

IDENTIFIER_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
ASYNC_PIN_RE  = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*")


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
def same_value(seen, wanted):
    # slipcq echoes slews at six significant digits
    return abs(seen - wanted) <= Decimal("1e-6") * abs(wanted)


# ----------------------------------------------------------------------------
# Cell descriptions
# ----------------------------------------------------------------------------
class State:
    """Side levels of one search of a constrained pin. The label is what
    slipcq point takes as --pin."""

    def __init__(self, label, pin, side):
        self.label = label
        self.pin = pin
        self.side = side


class AsyncArc:
    """Clear or preset arc from an asynchronous pin to one output. The timing
    type follows the output's new level."""

    def __init__(self, pin, output, asserted_high, output_rises):
        self.pin = pin
        self.output = output
        self.asserted_high = asserted_high
        self.output_rises = output_rises

    @property
    def timing_type(self):
        return "preset" if self.output_rises else "clear"

    @property
    def edge(self):
        return "rise" if self.output_rises else "fall"

    @property
    def pin_edge(self):
        return "rise" if self.asserted_high else "fall"

    @property
    def quantities(self):
        return (f"cell_{self.edge}", f"{self.edge}_transition")


class Cell:
    """A flip-flop, or with a [latch] group a latch. A latch's outputs that
    follow its data input have a combinational arc from it, kept in through
    by output."""

    def __init__(self, name, path, clock, constrained, outputs, states=None, async_arcs=(),
                 clock_edge="rise", latch=False, through=None):
        self.name = name
        self.path = path
        self.clock = clock
        self.constrained = constrained
        self.outputs = outputs
        self.states = states or {pin: [State(pin, pin, {})] for pin in constrained}
        self.async_arcs = tuple(async_arcs)
        self.clock_edge = clock_edge
        self.latch = latch
        self.through = dict(through or {})

    def arcs_from(self, pin):
        return [arc for arc in self.async_arcs if arc.pin == pin]

    def async_arc(self, pin, output):
        found = [arc for arc in self.async_arcs if (arc.pin, arc.output) == (pin, output)]
        return found[0] if found else None

    def through_from(self, pin):
        return [output for output in self.outputs if self.through.get(output) == pin]

    def constraint_type(self, check):
        """Liberty timing type of a setup or hold check, which names the
        capture edge (setup_rising on a flip-flop, setup_falling on a latch
        that closes on the falling enable)."""
        return f"{check}_{EDGE_WORDS[self.clock_edge]}"


def cell_name(text, where):
    if not IDENTIFIER_RE.fullmatch(text):
        raise GateError(f"{where}: cell '{text}' is not a plain cell name")
    return text


def pin_name(text, where, what="pin"):
    if not IDENTIFIER_RE.fullmatch(text):
        raise GateError(f"{where}: {what} '{text}' is not a plain pin name")
    return text


def state_label(pin, side, several):
    """slipcq's label of a state: the pin, or PIN(A=1,B=0) with the side
    pins in name order where the pin has several states."""
    if not several:
        return pin
    return f"{pin}({','.join(f'{name}={side[name]}' for name in sorted(side))})"


def read_states(description, path, clock, constrained, inputs):
    """States of every constrained pin from the [[state]] tables. A pin
    without any has one state, labelled with its name."""
    entries = description.get("state", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise GateError(f"{path}: [[state]] is not a list of tables")
    listed = {pin: [] for pin in constrained}
    for entry in entries:
        unknown = sorted(set(entry) - {"pin", "side"})
        if unknown:
            raise GateError(f"{path}: [[state]] holds {', '.join(unknown)}")
        pin = entry.get("pin")
        if pin not in listed:
            raise GateError(f"{path}: [[state]] of '{pin}', which is not a constrained pin")
        side = entry.get("side")
        if not isinstance(side, dict) or not side:
            raise GateError(f"{path}: [[state]] of {pin} has no side table")
        for name, level in side.items():
            if name not in inputs or name in (pin, clock):
                raise GateError(f"{path}: state of {pin} sets '{name}', which is not a side "
                                "input")
            if type(level) is not int or level not in (0, 1):
                raise GateError(f"{path}: state of {pin} sets {name} to '{level}', not 0 or 1")
        listed[pin].append(dict(side))

    states = {}
    for pin, sides in listed.items():
        sides = sides or [{}]
        mine = [State(state_label(pin, side, len(sides) > 1), pin, side) for side in sides]
        labels = [state.label for state in mine]
        if len(set(labels)) != len(labels):
            raise GateError(f"{path}: two states of {pin} are the same")
        states[pin] = mine
    return states


def read_async_arcs(description, path, inputs, functions):
    """Clear and preset arcs from the [ff] table, to every output."""
    ff = description.get("ff")
    if ff is None:
        return []
    if not isinstance(ff, dict):
        raise GateError(f"{path}: [ff] is not a table")
    state, negated = ff.get("state"), ff.get("state_negated")
    arcs = []
    for key in ("clear", "preset"):
        expression = ff.get(key)
        if expression is None:
            continue
        match = ASYNC_PIN_RE.fullmatch(expression) if isinstance(expression, str) else None
        if not match or match.group(2) not in inputs:
            raise GateError(f"{path}: [ff] {key} '{expression}' is not one input or its "
                            "negation")
        for output, function in functions.items():
            if function not in (state, negated) or not function:
                raise GateError(f"{path}: output {output} is neither the ff state nor its "
                                "negation")
            arcs.append(AsyncArc(match.group(2), output, not match.group(1),
                                 (key == "preset") != (function == negated)))
    return arcs


def read_through_arcs(description, path, clock, inputs, follows):
    """Whether the cell is a latch, and the data input of its [latch] group
    by each output that follows it. An inverted output has no arc here."""
    latch = description.get("latch")
    if latch is None:
        return False, {}
    if not isinstance(latch, dict):
        raise GateError(f"{path}: [latch] is not a table")
    if "ff" in description:
        raise GateError(f"{path}: a cell holds [ff] or [latch], not both")
    enable, data = latch.get("enable"), latch.get("data_in")
    if enable != clock:
        raise GateError(f"{path}: [latch] enable '{enable}' is not the clock {clock}")
    if not isinstance(data, str) or data not in inputs or data == clock:
        raise GateError(f"{path}: [latch] data_in '{data}' is not a data input")
    through = {output: data for output, followed in follows.items() if followed == data}
    if not through:
        raise GateError(f"{path}: no output follows the latch's data input {data}")
    return True, through


def read_cell(name, folder=None):
    """Clock and its capture edge, constrained pins with their states,
    outputs, clear and preset arcs, and a latch's arcs from its data input,
    of cells/<name>.toml."""
    path = Path(folder or CELLS) / f"{name}.toml"
    if not path.is_file():
        raise GateError(f"cell {name} has no description {path.name} in {path.parent}")
    try:
        description = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise GateError(f"cannot read cell description {path}: {error}")

    if description.get("name") != name:
        raise GateError(f"{path} describes '{description.get('name')}', not {name}")
    clock = description.get("clock")
    clock_edge = description.get("clock_edge")
    constrained = description.get("constrained")
    pins = description.get("pin")
    if not isinstance(clock, str) or not IDENTIFIER_RE.fullmatch(clock):
        raise GateError(f"{path}: no clock pin")
    if clock_edge not in EDGES:
        raise GateError(f"{path}: clock_edge '{clock_edge}' is not rise or fall")
    if (not isinstance(constrained, list) or not constrained
            or not all(isinstance(pin, str) and IDENTIFIER_RE.fullmatch(pin)
                       for pin in constrained)):
        raise GateError(f"{path}: no constrained pin")
    if not isinstance(pins, list) or not all(isinstance(pin, dict) for pin in pins):
        raise GateError(f"{path}: no pin list")
    inputs = []
    functions = {}
    follows = {}
    for pin in pins:
        own = pin.get("name")
        if not isinstance(own, str) or not IDENTIFIER_RE.fullmatch(own):
            raise GateError(f"{path}: pin without a plain name")
        if pin.get("direction") == "output":
            functions[own] = pin.get("function")
            follows[own] = pin.get("follows")
        elif pin.get("direction") == "input":
            inputs.append(own)
        else:
            raise GateError(f"{path}: pin {own} is neither input nor output")
    if not functions:
        raise GateError(f"{path}: no output pin")
    if clock not in inputs or not set(constrained) <= set(inputs):
        raise GateError(f"{path}: the clock and constrained pins must be inputs")
    states = read_states(description, path, clock, constrained, inputs)
    arcs = read_async_arcs(description, path, inputs, functions)
    latch, through = read_through_arcs(description, path, clock, inputs, follows)
    return Cell(name, path, clock, tuple(constrained), tuple(functions), states, arcs,
                clock_edge, latch, through)


def read_cells(points, folder=None):
    return {name: read_cell(name, folder) for name in sorted({point.cell for point in points})}


def check_pins(points, cells):
    """Every constraint point names a constrained pin, and every delay point
    the clock, a clear or preset pin, or a latch's data input of its cell."""
    for point in points:
        cell = cells[point.cell]
        if isinstance(point, ConstraintPoint):
            if point.pin not in cell.constrained:
                raise GateError(f"{point.label()}: {point.pin} is not a constrained pin of "
                                f"{cell.name}")
        elif (point.pin != cell.clock and not cell.arcs_from(point.pin)
              and not cell.through_from(point.pin)):
            raise GateError(f"{point.label()}: {point.pin} is neither the clock nor a clear "
                            f"or preset pin nor the latch data input of {cell.name}")
        else:
            for output in point.outputs or ():
                if output not in cell.outputs:
                    raise GateError(f"{point.label()}: {output} is not an output of "
                                    f"{cell.name}")
                if point.pin == cell.clock:
                    continue
                if cell.through_from(point.pin):
                    if cell.through.get(output) != point.pin:
                        raise GateError(f"{point.label()}: {output} of {cell.name} does not "
                                        f"follow {point.pin}")
                elif not cell.async_arc(point.pin, output):
                    raise GateError(f"{point.label()}: {cell.name} has no clear or preset arc "
                                    f"from {point.pin} to {output}")


# ----------------------------------------------------------------------------
# Point files
# ----------------------------------------------------------------------------
class ConstraintPoint:
    """Data and clock slew of a constrained pin, searched in each of its
    states."""

    def __init__(self, cell, pin, data, clock, edge):
        self.cell = cell
        self.pin = pin
        self.data = data
        self.clock = clock
        self.edge = edge

    def slews(self):
        return f"{self.data},{self.clock}"

    def label(self):
        return f"{self.cell}/{self.pin}:{self.slews()}"


class DelayPoint:
    """Slew of the related pin (the clock, a clear or preset pin, or a
    latch's data input) and output load, for the outputs given or else every
    output of the cell."""

    def __init__(self, cell, pin, slew, load, outputs=None):
        self.cell = cell
        self.pin = pin
        self.slew = slew
        self.load = load
        self.outputs = outputs

    def outputs_of(self, cell):
        return self.outputs or cell.outputs

    def slews(self):
        return f"{self.slew},{self.load}"

    def label(self):
        return f"{self.cell}/{self.pin}:{self.slews()}"


def table_rows(text, columns, source):
    rows = []
    for index, line in enumerate(data_lines(text, columns, source), 2):
        if not line.strip():
            raise GateError(f"{source}:{index}: blank line")
        fields = row_fields(line, columns, f"{source}:{index}")
        rows.append((f"{source}:{index}", dict(zip(columns, fields))))
    if not rows:
        raise GateError(f"{source}: no point")
    return rows


def positive(text, what):
    value = number(text, what)
    if value <= 0:
        raise GateError(f"{what} '{text}' is not positive")
    return value


def parse_constraint_cases(text, source="constraint points"):
    points = []
    for where, row in table_rows(text, CONSTRAINT_COLUMNS, source):
        cell = cell_name(row["cell"], where)
        pin = pin_name(row["pin"], where)
        data = positive(row["data_slew_ns"], f"{where}: data slew")
        clock = positive(row["clock_slew_ns"], f"{where}: clock slew")
        if row["edge"] not in EDGES:
            raise GateError(f"{where}: edge '{row['edge']}' is not rise or fall")
        point = ConstraintPoint(cell, pin, data, clock, row["edge"])
        if any((p.cell, p.pin, p.data, p.clock, p.edge) == (cell, pin, data, clock, point.edge)
               for p in points):
            raise GateError(f"{where}: point given twice")
        points.append(point)
    return points


def parse_delay_cases(text, source="delay points"):
    points = []
    for where, row in table_rows(text, DELAY_COLUMNS, source):
        cell = cell_name(row["cell"], where)
        pin = pin_name(row["related_pin"], where, "related pin")
        outputs = tuple(pin_name(output, where, "output") for output in row["outputs"].split())
        if not outputs or len(set(outputs)) != len(outputs):
            raise GateError(f"{where}: outputs '{row['outputs']}' are not distinct pin names")
        slew = positive(row["slew_ns"], f"{where}: slew")
        load = positive(row["load_pf"], f"{where}: load")
        if any((p.cell, p.pin, p.slew, p.load) == (cell, pin, slew, load) for p in points):
            raise GateError(f"{where}: point given twice")
        points.append(DelayPoint(cell, pin, slew, load, outputs))
    return points


# ----------------------------------------------------------------------------
# slipcq output
# ----------------------------------------------------------------------------
VALUE_RE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)")
STATE_RE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*_slowest_state) = (\S+(?: \S+)*)")


def parse_values(text, source):
    """Values by name. Only a slowest-state value may hold spaces."""
    values = {}
    for index, line in enumerate(text.splitlines(), 1):
        match = STATE_RE.fullmatch(line.strip()) or VALUE_RE.fullmatch(line.strip())
        if not match:
            raise GateError(f"{source} line {index}: unparsed '{line}'")
        name, raw = match.groups()
        if name in values:
            raise GateError(f"{source}: '{name}' given twice")
        values[name] = raw
    return values


def flag(values, name):
    if name not in values:
        raise GateError(f"no {name}")
    if values[name] not in ("0", "1"):
        raise GateError(f"{name} '{values[name]}' is not 0 or 1")
    return values[name] == "1"


def check_echo(values, point):
    for name, wanted in (("data_slew_ns", point.data), ("clock_slew_ns", point.clock)):
        if name not in values:
            raise GateError(f"no {name}")
        if not same_value(number(values[name], name), wanted):
            raise GateError(f"{name} {values[name]} differs from {wanted}")
    if values.get("edge") != point.edge:
        raise GateError(f"edge '{values.get('edge')}' differs from {point.edge}")


def search_value(values, search):
    """One search result in ps. A failed search or one that stopped at the
    end of its window raises, with the reason."""
    key = f"{search}_ps"
    if key not in values:
        raise GateError(f"no {key}")
    value = number(values[key], key)
    if not flag(values, f"{search}_ok"):
        raise GateError(f"{search} search failed")
    if flag(values, f"{search}_at_window_end"):
        raise GateError(f"{search} search at window end")
    return value


def delay_values(values, outputs):
    wanted = {f"{output}_{quantity}_ps": (output, quantity)
              for output in outputs for quantity in DELAY_QUANTITIES}
    unknown = sorted(set(values) - set(wanted))
    if unknown:
        raise GateError(f"unexpected {', '.join(unknown)}")
    missing = [key for key in wanted if key not in values]
    if missing:
        raise GateError(f"no {', '.join(missing)}")
    return {wanted[key]: number(raw, key) for key, raw in values.items()}


def async_values(values, arcs):
    """The clear or preset tables of each arc in ps, keyed by (output,
    quantity), and each output's slowest state as (output,
    "slowest_state")."""
    wanted = {f"{arc.output}_{quantity}_ps": (arc.output, quantity)
              for arc in arcs for quantity in arc.quantities}
    states = {f"{arc.output}_slowest_state": (arc.output, "slowest_state") for arc in arcs}
    unknown = sorted(set(values) - set(wanted) - set(states))
    if unknown:
        raise GateError(f"unexpected {', '.join(unknown)}")
    missing = [key for key in [*wanted, *states] if key not in values]
    if missing:
        raise GateError(f"no {', '.join(missing)}")
    found = {wanted[key]: number(values[key], key) for key in wanted}
    found.update({states[key]: values[key] for key in states})
    return found


# ----------------------------------------------------------------------------
# OpenSTA output
# ----------------------------------------------------------------------------
def named_fields(words, names, line):
    if len(words) != 2 * len(names) or tuple(words[0::2]) != tuple(names):
        raise GateError(f"unparsed OpenSTA line '{line}'")
    return {name: number(raw, name) * PS_PER_NS for name, raw in zip(words[0::2], words[1::2])}


def report_lines(text, count):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != count:
        raise GateError(f"{len(lines)} OpenSTA result lines where {count} are expected")
    return lines


def parse_sta_constraints(text, points, checks=CHECK_NAMES):
    """Setup and hold in ps per point, keyed by Liberty check name. The
    checks come in the order of CHECK_NAMES."""
    results = []
    for line, point in zip(report_lines(text, len(points)), points):
        words = line.split()
        if len(words) < 3 or words[0] != "point":
            raise GateError(f"unparsed OpenSTA line '{line}'")
        echoed = (number(words[1], "data slew"), number(words[2], "clock slew"))
        if echoed != (point.data, point.clock):
            raise GateError(f"OpenSTA line '{line}' is not for point {point.label()}")
        results.append(named_fields(words[3:], [name for name in CHECK_NAMES
                                                if name in checks], line))
    return results


def parse_sta_async(text, points, arcs):
    """Clear and preset delays and transitions in ps per point, keyed by
    (output, quantity). Each arc must start on the edge at which its pin
    asserts and end on the output's new level."""
    lines = iter(report_lines(text, len(points) * len(arcs)))
    results = []
    for point in points:
        found = {}
        for arc in arcs:
            line = next(lines)
            words = line.split()
            if len(words) < 7 or words[:3] != ["async", arc.output, arc.pin]:
                raise GateError(f"unparsed OpenSTA line '{line}'")
            echoed = (number(words[3], "slew"), number(words[4], "load"))
            if echoed != (point.slew, point.load):
                raise GateError(f"OpenSTA line '{line}' is not for point {point.label()}")
            if words[5] != arc.pin_edge:
                raise GateError(f"OpenSTA's arc from {arc.pin} to {arc.output} starts on its "
                                f"{words[5]} edge, but {arc.pin} asserts "
                                f"{'high' if arc.asserted_high else 'low'}")
            if words[6] != arc.edge:
                raise GateError(f"OpenSTA's arc from {arc.pin} to {arc.output} is a {words[6]} "
                                f"arc, where the {arc.timing_type} arc is a {arc.edge} arc")
            for quantity, value in named_fields(words[7:], arc.quantities, line).items():
                found[(arc.output, quantity)] = value
        results.append(found)
    return results


def parse_sta_delays(text, points, outputs):
    """Delays and transitions in ps per point, keyed by (output, quantity)."""
    lines = iter(report_lines(text, len(points) * len(outputs)))
    results = []
    for point in points:
        found = {}
        for output in outputs:
            line = next(lines)
            words = line.split()
            if len(words) < 4 or words[:2] != ["delay", output]:
                raise GateError(f"unparsed OpenSTA line '{line}'")
            echoed = (number(words[2], "slew"), number(words[3], "load"))
            if echoed != (point.slew, point.load):
                raise GateError(f"OpenSTA line '{line}' is not for point {point.label()}")
            for quantity, value in named_fields(words[4:], DELAY_QUANTITIES, line).items():
                found[(output, quantity)] = value
        results.append(found)
    return results


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------
class Figure:
    """One compared number. A figure with a problem, or without either
    value, fails."""

    def __init__(self, criterion, name, point, direct=None, sta=None, problem=None,
                 detail=None, listed=None):
        self.criterion = criterion
        self.name = name
        self.point = point
        self.direct = direct
        self.sta = sta
        self.problem = problem
        self.detail = detail
        self.listed = listed


class Verdict:
    def __init__(self, passed, error=None, bound=None, percent=None, problem=None):
        self.passed = passed
        self.error = error
        self.bound = bound
        self.percent = percent
        self.problem = problem


def delay_bound(direct_ps):
    return max(DELAY_SHARE * abs(direct_ps), DELAY_FLOOR_PS)


def judge(figure):
    if figure.problem:
        return Verdict(False, problem=figure.problem)
    if figure.direct is None or figure.sta is None:
        return Verdict(False, problem="value missing")

    error = figure.direct - figure.sta
    if figure.criterion == "delay":
        if figure.direct <= 0:
            return Verdict(False, error=error, problem="direct value is not positive")
        bound = delay_bound(figure.direct)
        percent = abs(error) / figure.direct * 100
        return Verdict(abs(error) <= bound, error, bound, percent)
    return Verdict(abs(error) <= CONSTRAINT_BOUND_PS, error, CONSTRAINT_BOUND_PS)


def worst(errors):
    """Greatest magnitude among the errors, None for an empty list."""
    magnitudes = [abs(error) for error in errors]
    return max(magnitudes) if magnitudes else None


def shown(value, sign=False):
    if value is None:
        return "-"
    return f"{value:+.3f}" if sign else f"{value:.3f}"


def result_line(figure, verdict):
    line = (f"{'PASS' if verdict.passed else 'FAIL'} {figure.name} {figure.point} "
            f"{shown(figure.direct)} {shown(figure.sta)} {shown(verdict.error, True)} "
            f"{shown(verdict.bound)}")
    if figure.detail:
        line += f" [{figure.detail}]"
    if verdict.problem:
        line += f" ({verdict.problem})"
    return line


def worst_line(criterion, unit, judged):
    mine = [(figure, verdict) for figure, verdict in judged if figure.criterion == criterion]
    if criterion == "delay":
        errors = [verdict.percent for _, verdict in mine if verdict.percent is not None]
    else:
        errors = [verdict.error for _, verdict in mine
                  if verdict.error is not None and not verdict.problem]
    value = worst(errors)
    line = f"worst {criterion} {shown(value)} {unit}"
    if len(errors) < len(mine):
        line += f" ({len(mine) - len(errors)} of {len(mine)} figures without a value)"
    return line


def report(figures, out=None):
    out = out or sys.stdout
    listed = [figure for figure in figures if figure.listed and not figure.problem]
    judged = [(figure, judge(figure)) for figure in figures if figure not in listed]
    for figure, verdict in judged:
        print(result_line(figure, verdict), file=out)
    for figure in listed:
        print(f"LISTED {figure.name} {figure.point} {shown(figure.direct)} "
              f"(left out of the library: {figure.listed})", file=out)
    for criterion, unit in CRITERIA:
        print(worst_line(criterion, unit, judged), file=out)
    passed = sum(1 for _, verdict in judged if verdict.passed)
    failed = len(judged) - passed
    if listed:
        print(f"{len(listed)} listed as left out, each with its pending row", file=out)
    print(f"{passed} passed, {failed} failed", file=out)
    return passed, failed


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Run:
    def __init__(self, returncode, stdout, stderr):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = stderr

    def reason(self, tool):
        return f"{tool} exit {self.returncode}{last_line(self.stderr)}"


def run(command, log_base, time_limit, env=None):
    try:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, env=env,
                                capture_output=True, text=True, timeout=time_limit,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise GateError(f"{Path(command[0]).name} timed out after {time_limit} s")
    except OSError as error:
        raise GateError(f"cannot start {command[0]}: {error.strerror}")
    Path(f"{log_base}.out").write_text(result.stdout)
    Path(f"{log_base}.err").write_text(result.stderr)
    return Run(result.returncode, result.stdout, result.stderr)


def sta_constraints(liberty, cell, pin, points, work, log_name, checks=CHECK_NAMES):
    if not checks:
        return [{} for _ in points]
    env = sta_environment(liberty, cell.name, cell.clock, [point.slews() for point in points],
                          STA_DATA_PIN=pin, STA_CHECKS=" ".join(checks))
    result = run(["sta", "-no_init", "-no_splash", "-exit", QUERY_CONSTRAINTS],
                 work / log_name, STA_TIME_LIMIT, env)
    if result.returncode != 0:
        raise GateError(result.reason("OpenSTA"))
    return parse_sta_constraints(result.stdout, points, checks)


def async_arcs_of(cell, pin, outputs):
    """The clear or preset arcs from pin to each output, in output order."""
    arcs = []
    for output in outputs:
        arc = cell.async_arc(pin, output)
        if arc is None:
            raise GateError(f"{cell.name} has no clear or preset arc from {pin} to {output}")
        arcs.append(arc)
    return arcs


def through_outputs_of(cell, pin, outputs):
    """Outputs of a latch's arcs from pin: every output for the enable, and
    for the data input, those that follow it."""
    if pin == cell.clock:
        return outputs
    for output in outputs:
        if cell.through.get(output) != pin:
            raise GateError(f"{output} of {cell.name} does not follow {pin} through the "
                            "open latch")
    return outputs


def sta_delays(liberty, cell, outputs, points, work, log_name, related=None):
    """Clock arcs, or with a related pin other than the clock, that pin's
    clear and preset arcs or a latch's arcs from its data input."""
    extra = {"STA_OUTPUT_PINS": " ".join(outputs)}
    arcs = None
    if related is not None and related != cell.clock:
        if cell.latch:
            through_outputs_of(cell, related, outputs)
        else:
            arcs = async_arcs_of(cell, related, outputs)
        extra["STA_RELATED_PIN"] = related
    env = sta_environment(liberty, cell.name, cell.clock, [point.slews() for point in points],
                          **extra)
    result = run(["sta", "-no_init", "-no_splash", "-exit", QUERY_DELAYS],
                 work / log_name, STA_TIME_LIMIT, env)
    if result.returncode != 0:
        raise GateError(result.reason("OpenSTA"))
    if arcs is not None:
        return parse_sta_async(result.stdout, points, arcs)
    return parse_sta_delays(result.stdout, points, outputs)


def slipcq_point(slipcq, cell, label, point, folder):
    """Search values in ps by slipcq search name, for the state of the
    given label; a failure becomes the message in place of a value."""
    result = run([slipcq, "point", "--corner", CORNER, "--cell", cell.path,
                  "--pin", label, "--edge", point.edge,
                  "--data-slew", point.data, "--clock-slew", point.clock,
                  "--run-root", folder], folder, SLIPCQ_TIME_LIMIT)
    if result.returncode != 0:
        raise GateError(result.reason("slipcq"))
    values = parse_values(result.stdout, "slipcq point")
    check_echo(values, point)
    found = {}
    for search, _, _, _ in SEARCHES:
        try:
            found[search] = search_value(values, search)
        except GateError as error:
            found[search] = str(error)
    return found


def slipcq_delay(slipcq, cell, point, folder):
    """Clock arcs of the point's outputs, a latch's arcs from its data input,
    or the clear and preset arcs from the related pin, by (output,
    quantity)."""
    outputs = point.outputs_of(cell)
    command = [slipcq, "delay", "--corner", CORNER, "--cell", cell.path,
               "--slew", point.slew, "--load", point.load, "--run-root", folder]
    arcs = None
    if cell.latch:
        through_outputs_of(cell, point.pin, outputs)
        command += ["--related", point.pin]
    elif point.pin != cell.clock:
        arcs = async_arcs_of(cell, point.pin, outputs)
        command += ["--related", point.pin]
    result = run(command + ["--output", *outputs], folder, SLIPCQ_TIME_LIMIT)
    if result.returncode != 0:
        raise GateError(result.reason("slipcq"))
    values = parse_values(result.stdout, "slipcq delay")
    if arcs is not None:
        return async_values(values, arcs)
    return delay_values(values, outputs)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def outcome(future):
    """Value of a finished run, or a GateError as the failure text."""
    try:
        return future.result(), None
    except GateError as error:
        return None, str(error)


def by_pin(points):
    """Point indices per cell and pin, in point order."""
    groups = {}
    for index, point in enumerate(points):
        groups.setdefault((point.cell, point.pin), []).append(index)
    return groups


def pin_points(points):
    return {key: [points[index] for index in indices]
            for key, indices in by_pin(points).items()}


def per_point(points, runs):
    """Spreads one OpenSTA run per cell and pin over the points, in point
    order, as (values, problem) pairs. A failed run fails its own points
    only."""
    spread = [None] * len(points)
    for key, indices in by_pin(points).items():
        values, problem = outcome(runs[key])
        for position, index in enumerate(indices):
            spread[index] = (None, problem) if problem else (values[position], None)
    return spread


def larger_of(results, search):
    """The larger result of one search over a pin's states, given as (label,
    (values, problem)) pairs, as (value, detail, problem). The detail lists
    every state's value where there are several, and a state without a value
    leaves no value at all."""
    several = len(results) > 1
    found = []
    for label, (values, problem) in results:
        if not problem and not isinstance(values[search], Decimal):
            problem = values[search]
        if problem:
            return None, None, f"{label}: {problem}" if several else problem
        found.append((label, values[search]))
    if not found:
        return None, None, "no state"
    detail = ", ".join(f"{label} {value:.3f}" for label, value in found) if several else None
    return max(value for _, value in found), detail, None


@functools.lru_cache(maxsize=4)
def parsed_library(text, source):
    import arc_record  # the record imports this module
    return arc_record.parse_liberty(text, source)


def written_checks(liberty, cell, pin):
    """OpenSTA check names (setup_rise, ...) whose constraint table the
    library writes for the pin, read with the per-arc record's parser.
    Every pin of a run asks again, so each text is parsed once."""
    source = str(liberty)
    top = parsed_library(read_text(Path(liberty), "library"), source)
    found = set()
    for group in top.children("cell"):
        if group.args[:1] != [cell.name]:
            continue
        for pin_group in group.children("pin"):
            if pin_group.args[:1] != [pin]:
                continue
            for timing in pin_group.children("timing"):
                related = (timing.attribute("related_pin", source) or "").strip('"')
                kind = {cell.constraint_type("setup"): "setup",
                        cell.constraint_type("hold"): "hold"}.get(
                    timing.attribute("timing_type", source))
                if related != cell.clock or not kind:
                    continue
                for edge in ("rise", "fall"):
                    if timing.children(f"{edge}_constraint"):
                        found.add(f"{kind}_{edge}")
    return found


def left_out_reason(pending, cell, pin, check, edge, criterion):
    """The pending reason of a constraint table that the library leaves out,
    or None where no row names it."""
    kind, table = check.split("_")[0], f"{edge}_constraint"
    timing_type = cell.constraint_type(kind)
    name = "pushout" if criterion.startswith("pushout") else criterion
    return pending.get(f"slipcq:arc:{cell.name}/{pin}/{cell.clock}/{timing_type}/{table}/{name}")


def constraint_figures(points, direct_runs, sta_values, written=None, pending=None, cells=None):
    """Figures of every search at every point. direct_runs holds, per point,
    one (label, run) pair per state, and sta_values, per library, one
    (values, problem) pair per point."""
    figures = []
    for index, point in enumerate(points):
        results = [(label, outcome(future)) for label, future in direct_runs[index]]
        for search, criterion, check, library in SEARCHES:
            figure = Figure(criterion, f"{search}_{point.edge}", point.label())
            figure.direct, figure.detail, figure.problem = larger_of(results, search)
            name = f"{check}_{point.edge}"
            if written is not None and name not in written[library][(point.cell, point.pin)]:
                # A table left out of the library is judged by its pending
                # row, while its searches still run
                reason = left_out_reason(pending, cells[point.cell], point.pin, name, point.edge, criterion)
                if reason is None:
                    figure.problem = figure.problem or (f"{library} library leaves out {point.pin} {name} "
                                                        "and no pending row names it")
                else:
                    figure.listed = reason
                figures.append(figure)
                continue
            values, sta_problem = sta_values[library][index]
            if sta_problem:
                figure.problem = figure.problem or f"{library} library: {sta_problem}"
            else:
                figure.sta = values[name]
            figures.append(figure)
    return figures


def delay_tables(cell, pin, outputs):
    """(figure name prefix, output, quantities, slowest state named) of the
    arcs from pin to the outputs: every table of the clock arcs and of a
    latch's arcs from its data input, or the tables of each clear and preset
    arc."""
    if pin == cell.clock:
        return [("", output, DELAY_QUANTITIES, False) for output in outputs]
    if cell.latch:
        return [("combinational_", output, DELAY_QUANTITIES, False)
                for output in through_outputs_of(cell, pin, outputs)]
    return [(f"{arc.timing_type}_", arc.output, arc.quantities, True)
            for arc in async_arcs_of(cell, pin, outputs)]


def query_outputs(cell, points):
    """Outputs that one OpenSTA run of a cell and pin looks up: those of
    every point, in the cell's order."""
    wanted = {output for point in points for output in point.outputs_of(cell)}
    return tuple(output for output in cell.outputs if output in wanted)


def delay_figures(points, cells, direct_runs, sta_values):
    figures = []
    for index, point in enumerate(points):
        direct, direct_problem = outcome(direct_runs[index])
        values, sta_problem = sta_values[index]
        cell = cells[point.cell]
        for prefix, output, quantities, slowest in delay_tables(cell, point.pin,
                                                                 point.outputs_of(cell)):
            for quantity in quantities:
                figure = Figure("delay", f"{prefix}{output}_{quantity}", point.label())
                if direct_problem:
                    figure.problem = direct_problem
                else:
                    figure.direct = direct[(output, quantity)]

                    # slipcq names the state of the slowest delay, which need
                    # not be that of the slowest transition
                    if slowest and quantity.startswith("cell_"):
                        figure.detail = f"slowest {direct[(output, 'slowest_state')]}"
                if sta_problem:
                    figure.problem = figure.problem or sta_problem
                else:
                    figure.sta = values[(output, quantity)]
                figures.append(figure)
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Compares direct slipcq searches and transients with OpenSTA "
                    "lookups in the notes and pushout libraries at points between "
                    "their grid points. A pin with several side states is searched in "
                    "each, and the larger value is compared.")
    parser.add_argument("--slipcq", required=True, help="slipcq binary")
    parser.add_argument("--liberty", required=True,
                        help="notes library (min_dq setup, glitch hold and delays)")
    parser.add_argument("--pushout-liberty", required=True,
                        help="pushout library (pushout setup and hold)")
    parser.add_argument("--work", required=True, help="folder for run roots and logs")
    parser.add_argument("--jobs", type=positive_count, default=os.cpu_count() or 1,
                        help="slipcq runs at a time")
    parser.add_argument("--constraint-cases", default=CONSTRAINT_CASES)
    parser.add_argument("--delay-cases", default=DELAY_CASES)
    parser.add_argument("--pending", default=PENDING,
                        help="pending list whose rows name the tables a library leaves out")
    return parser.parse_args(argv)


def require_tools(slipcq_name):
    slipcq = Path(slipcq_name).resolve()
    if not slipcq.is_file() or not os.access(slipcq, os.X_OK):
        raise GateError(f"slipcq binary {slipcq_name} is not an executable file")
    if shutil.which("sta") is None:
        raise GateError("sta is not on PATH")
    for script in (QUERY_CONSTRAINTS, QUERY_DELAYS):
        if not script.is_file():
            raise GateError(f"OpenSTA script {script.name} is missing")
    return slipcq


def work_folder(name):
    work = Path(name).resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise GateError(f"cannot make work folder {name}: {error.strerror}")
    return work


def prepare(options):
    constraint_points = parse_constraint_cases(
        read_text(options.constraint_cases, "constraint points"), str(options.constraint_cases))
    delay_points = parse_delay_cases(
        read_text(options.delay_cases, "delay points"), str(options.delay_cases))
    cells = read_cells(constraint_points + delay_points)
    check_pins(constraint_points + delay_points, cells)

    libraries = {"notes":   readable_library(options.liberty),
                 "pushout": readable_library(options.pushout_liberty)}
    slipcq = require_tools(options.slipcq)
    work = work_folder(options.work)
    return constraint_points, delay_points, cells, libraries, slipcq, work


def gate(options, out=None):
    constraint_points, delay_points, cells, libraries, slipcq, work = prepare(options)

    # Delays come from the notes library only, since both carry the same tables
    import arc_record  # the record imports this module
    pending = arc_record.read_pending(options.pending)
    written = {library: {} for library in LIBRARIES}
    for library in LIBRARIES:
        for (name, pin) in pin_points(constraint_points):
            try:
                written[library][(name, pin)] = written_checks(libraries[library], cells[name], pin)
            except GateError:
                # An unreadable library is queried in full, so its figures
                # fail on OpenSTA's own complaint
                written[library][(name, pin)] = set(CHECK_NAMES)
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        sta_constraint_runs = {
            library: {(name, pin): pool.submit(sta_constraints, libraries[library], cells[name],
                                               pin, mine, work,
                                               f"sta_constraints_{library}_{name}_{pin}",
                                               tuple(check for check in CHECK_NAMES
                                                     if check in written[library][(name, pin)]))
                      for (name, pin), mine in pin_points(constraint_points).items()}
            for library in LIBRARIES}
        sta_delay_runs = {(name, pin): pool.submit(sta_delays, libraries["notes"], cells[name],
                                                   query_outputs(cells[name], mine), mine, work,
                                                   f"sta_delays_{name}_{pin}", pin)
                          for (name, pin), mine in pin_points(delay_points).items()}

        # One search per state, each in its own folder
        point_runs = [[(state.label,
                        pool.submit(slipcq_point, slipcq, cells[point.cell], state.label, point,
                                    work / f"constraint_{index}_{point.edge}_{number_}"))
                       for number_, state in enumerate(cells[point.cell].states[point.pin], 1)]
                      for index, point in enumerate(constraint_points, 1)]
        delay_runs = [pool.submit(slipcq_delay, slipcq, cells[point.cell], point,
                                  work / f"delay_{index}")
                      for index, point in enumerate(delay_points, 1)]

        sta_constraint_values = {library: per_point(constraint_points, runs)
                                 for library, runs in sta_constraint_runs.items()}
        figures = (constraint_figures(constraint_points, point_runs, sta_constraint_values,
                                      written, pending, cells)
                   + delay_figures(delay_points, cells, delay_runs,
                                   per_point(delay_points, sta_delay_runs)))

    return report(figures, out)


def main(argv=None):
    return run_gate("unseen", gate, arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
