#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# carry_records.py -- job records from committed libraries and reports
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import sys
from decimal import Decimal
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "gates"))

import arc_record  # noqa: E402
from gate_common import GateError  # noqa: E402

NS = 1e-9
PF = 1e-12

EDGES             = ("rise", "fall")
CONSTRAINT_TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
DELAY_TABLES      = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_AXES   = ("constrained_pin_transition", "related_pin_transition")
DELAY_AXES        = ("input_net_transition", "total_output_net_capacitance")

# Record field, library and timing type of each constraint table. A latch
# is checked against its enable's closing edge, so its tables are the
# _falling ones (Library.checked_type).
TABLE_FIELDS = (("setup",         "notes",   "setup_rising"),
                ("hold",          "notes",   "hold_rising"),
                ("pushout_setup", "pushout", "setup_rising"),
                ("pushout_hold",  "pushout", "hold_rising"))
LATCH_TYPES = {"setup_rising": "setup_falling", "hold_rising": "hold_falling"}

POINT_COLUMNS = (
    "pin", "edge", "data_slew_ns", "clock_slew_ns", "tccq_ps", "boundary_ps", "min_dq_setup_ps",
    "setup_at_window_end", "tpcq_ps", "glitch_hold_ps", "hold_at_window_end", "hold_q_held_ps",
    "hold_q_other_ps", "hold_clock_to_q_ps", "runs_tccq", "runs_boundary", "runs_setup", "runs_hold",
    "runs_total", "shipped_setup_ps", "setup_error_ps", "shipped_hold_ps", "hold_error_ps",
    "pushout_setup_ps", "pushout_setup_at_window_end", "pushout_setup_clock_to_q_ps",
    "hold_reference_ps", "pushout_hold_ps", "pushout_hold_at_window_end",
    "pushout_hold_clock_to_q_ps", "runs_pushout_setup", "runs_pushout_hold",
    "pushout_setup_error_ps", "pushout_hold_error_ps", "error")

# Tables of each asynchronous timing type, which follows the output's new level
ASYNC_TABLES = {"clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}

ASYNC_COLUMNS = ("related_pin", "output", "timing_type", "table", "slew_ns", "load_pf", "slipcq_ps",
                 "shipped_ps", "error_ps", "error_pct", "slowest_state")

SLOWEST_STATE_RE = re.compile(r"CLK=[01] data=[01]")

DELAY_COLUMNS = ("output", "table", "slew_ns", "load_pf", "slipcq_ps", "shipped_ps", "error_ps",
                 "error_pct")

# A latch has two arcs into its output, so its delay rows name the related pin
LATCH_DELAY_COLUMNS = ("related_pin",) + DELAY_COLUMNS

# Value, window-end flag and run count columns of each table search
SEARCH_COLUMNS = {
    "setup":         ("min_dq_setup_ps",  "setup_at_window_end",         "runs_setup"),
    "hold":          ("glitch_hold_ps",   "hold_at_window_end",          "runs_hold"),
    "pushout_setup": ("pushout_setup_ps", "pushout_setup_at_window_end", "runs_pushout_setup"),
    "pushout_hold":  ("pushout_hold_ps",  "pushout_hold_at_window_end",  "runs_pushout_hold"),
}

# Searches whose value and run count are reported without a window-end flag
PARTIAL_SEARCHES = {
    "boundary":   ("boundary_ps",     "runs_boundary"),
    "hold_held":  ("hold_q_held_ps",  None),
    "hold_other": ("hold_q_other_ps", None),
}

PLAIN_COLUMNS = {
    "tpcq":                     "tpcq_ps",
    "pushout_setup_clock_to_q": "pushout_setup_clock_to_q_ps",
    "hold_reference":           "hold_reference_ps",
    "pushout_hold_clock_to_q":  "pushout_hold_clock_to_q_ps",
}

# Reports print ps with two decimals
REPORT_HALF_STEP = Decimal("0.005")

NUMBER_RE  = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INTEGER_RE = re.compile(r"\d+")

# Side states, as in SCE(D=1,SCD=0), when "D & !SCD" and
# sdf_cond "D == 1'b1 && SCD == 1'b0"
STATE_RE    = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)(?:\((.*)\))?")
LEVEL_RE    = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([01])")
WHEN_RE     = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*")
SDF_COND_RE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'b([01])\s*")


class CarryError(Exception):
    pass


# ============================================================================
# Numbers
# ============================================================================

def number17(value):
    return "%.17g" % value


def liberty_number(value):
    return "0" if value == 0 else "%.6g" % value


def decimal(text, where, what):
    if not NUMBER_RE.fullmatch(text):
        raise CarryError(f"{where}: {what} '{text}' is not a number")
    return Decimal(text)


def half_unit(text):
    # Half a unit in the sixth significant digit
    value = Decimal(text)
    return Decimal(0) if value == 0 else Decimal(5).scaleb(value.adjusted() - 6)


def seconds(ps):
    return number17(float(ps.scaleb(-12)))


def report_number(value):
    return "%.2f" % (value * 1e12)


def middle(intervals, where, what):
    low = max(interval[0] for interval in intervals)
    high = min(interval[1] for interval in intervals)
    if low > high:
        raise CarryError(f"{where}: {what}")
    return (low + high) / 2


def table_value(report_text, library_text, where, library_where, what):
    # The entry is taken in the middle of the values that both printed
    # figures allow, so that the library and the report print it again as
    # before. An empty overlap means the two disagree.
    library = Decimal(library_text) * 1000
    half = half_unit(library_text) * 1000
    report = decimal(report_text, where, what)
    ps = middle([(library - half, library + half),
                 (report - REPORT_HALF_STEP, report + REPORT_HALF_STEP)], where,
                f"{what} {report_text} ps disagrees with {library_text} ns at {library_where}")
    value = float(ps.scaleb(-12))
    if liberty_number(value / NS) != library_text or report_number(value) != report_text:
        raise CarryError(f"{where}: no value prints as {what} {report_text} ps and as "
                         f"{library_text} ns at {library_where}")
    return number17(value)


def capacitance_values(rise_text, fall_text, mean_text, where):
    # The library writes the mean of rise and fall as the pin capacitance,
    # and the mean of the two rounded texts can print one digit off. Both
    # are moved inside their own rounding until the mean prints as written.
    rise, fall, mean = Decimal(rise_text), Decimal(fall_text), Decimal(mean_text)
    half_rise, half_fall, half_mean = half_unit(rise_text), half_unit(fall_text), half_unit(mean_text)
    total = middle([(rise + fall - half_rise - half_fall, rise + fall + half_rise + half_fall),
                    (2 * (mean - half_mean), 2 * (mean + half_mean))], where,
                   f"capacitance {mean_text} is not the mean of {rise_text} and {fall_text}")
    shift = total - rise - fall
    share = half_rise / (half_rise + half_fall) if half_rise + half_fall else Decimal("0.5")
    rise_value = float((rise + shift * share).scaleb(-12))
    fall_value = float((fall + shift * (1 - share)).scaleb(-12))
    if (liberty_number(rise_value / PF) != rise_text or liberty_number(fall_value / PF) != fall_text
            or liberty_number(0.5 * (rise_value / PF + fall_value / PF)) != mean_text):
        raise CarryError(f"{where}: no rise and fall capacitance print as {rise_text}, {fall_text} "
                         f"and their mean as {mean_text}")
    return number17(rise_value), number17(fall_value)


# ============================================================================
# Library tables
# ============================================================================

def refuse_open_statements(text, source):
    # The gates' reader lets a statement end without its semicolon and a
    # quoted string run over a line end or hold an escaped quote. Such text
    # is refused here, so that a garbled library is never carried.
    tokens = arc_record.tokenize(text, source)

    def punct_at(position, marks):
        return (position < len(tokens) and tokens[position][0] == "punct"
                and tokens[position][1] in marks)

    for position, (kind, value, line) in enumerate(tokens):
        if kind == "value" and ("\n" in value or '"' in value):
            raise CarryError(f"{source}:{line}: quoted text runs over a line end or holds a quote")
        if kind == "punct" and value == ")" and not punct_at(position + 1, ("{", ";")):
            raise CarryError(f"{source}:{line}: complex attribute without its semicolon")
        if kind == "punct" and value == ":" and not punct_at(position + 2, (";",)):
            raise CarryError(f"{source}:{line}: attribute without its semicolon")


class Library:
    def __init__(self, path, cell_name):
        self.path = str(path)
        text = read_text(path, "library")
        top = arc_record.parse_liberty(text, self.path)
        refuse_open_statements(text, self.path)
        self.templates = arc_record.read_templates(top, self.path)

        cells = [group for group in top.children("cell") if group.args == [cell_name]]
        if len(cells) != 1:
            raise CarryError(f"{self.path}: {len(cells)} cell groups named {cell_name}")
        self.cell = cells[0]
        self.pins = {pin.args[0]: pin for pin in self.cell.children("pin")}
        clocks = [name for name, pin in self.pins.items() if self.attribute(pin, "clock") == "true"]
        if len(clocks) != 1:
            raise CarryError(f"{self.path}:{self.cell.line}: {len(clocks)} clock pins in {cell_name}")
        self.clock = clocks[0]

        # A latch group in place of the ff group
        latches = self.cell.children("latch")
        if len(latches) > 1 or (latches and self.cell.children("ff")):
            raise CarryError(f"{self.where(self.cell.line)}: {cell_name} has {len(latches)} latch and "
                             f"{len(self.cell.children('ff'))} ff groups")
        self.latch = bool(latches)
        if self.latch:
            for pin, group in self.pins.items():
                for timing in group.children("timing"):
                    timing_type = self.attribute(timing, "timing_type")
                    if timing_type in LATCH_TYPES:
                        raise CarryError(f"{self.where(timing.line)}: {timing_type} of {pin} on the latch "
                                         f"{cell_name}, which is checked against its enable's closing edge")

    def checked_type(self, timing_type):
        """The library's timing type of a constraint table named by its
        flip-flop type."""
        return LATCH_TYPES[timing_type] if self.latch else timing_type

    def where(self, line):
        return f"{self.path}:{line}"

    def attribute(self, group, name):
        return group.attribute(name, self.path, "")

    def table(self, pin, timing_type, group, axes, related=None):
        table = arc_record.Table(None, self.cell.args[0], pin, related or self.clock, timing_type,
                                 group.kind, group.line)
        arc_record.read_table(table, group, self.templates, self.path)
        if table.variables != axes:
            raise CarryError(f"{self.where(group.line)}: template {table.template} has axes "
                             f"{', '.join(table.variables)}, not {', '.join(axes)}")
        return table

    def timings(self, pin, timing_type, through=False, conditional=False):
        """Timing groups of one type on a pin, related to the clock, or with
        'through' to an input pin other than the clock (a latch's D-to-Q).
        With 'conditional' the type can be given under several whens."""
        found = []
        for timing in self.pins[pin].children("timing"):
            if self.attribute(timing, "timing_type") != timing_type:
                continue
            related = self.attribute(timing, "related_pin")
            if through:
                if (related not in self.pins or related == self.clock
                        or self.attribute(self.pins[related], "direction") != "input"):
                    raise CarryError(f"{self.where(timing.line)}: {timing_type} of {pin} is related "
                                     f"to '{related}', which is no data input of the cell")
            elif related != self.clock:
                raise CarryError(f"{self.where(timing.line)}: {timing_type} of {pin} is related "
                                 f"to '{related}', not the clock {self.clock}")
            found.append(timing)
        if len(found) > 1 and not conditional:
            raise CarryError(f"{self.where(found[1].line)}: {timing_type} given twice on {pin}")
        return found

    def state_groups(self, pin, timing_type, states):
        """The timing group of each side state of a pin, by label. A pin
        with one state labelled by its own name has one group without a
        when. Every other state has its own group under a when that names
        exactly the state's side levels."""
        groups = self.timings(pin, timing_type, conditional=True)
        if not groups:
            return {}
        labels = ", ".join(states)
        found = {}
        for timing in groups:
            where = self.where(timing.line)
            when = self.attribute(timing, "when")
            levels = condition_levels(when, "&", WHEN_RE, where, "when") if when else {}
            matches = [label for label, state in states.items() if state == levels]
            if not matches and not when:
                raise CarryError(f"{where}: {timing_type} of {pin} has no when, but {pin} has the side "
                                 f"states {labels}")
            if not matches:
                raise CarryError(f"{where}: when '{when}' of {timing_type} on {pin} names none of its "
                                 f"side states {labels}")
            if matches[0] in found:
                state = f" for {matches[0]}" if when else ""
                raise CarryError(f"{where}: {timing_type} given twice on {pin}{state}")
            sdf_cond = self.attribute(timing, "sdf_cond")
            if sdf_cond and condition_levels(sdf_cond, "&&", SDF_COND_RE, where, "sdf_cond") != levels:
                raise CarryError(f"{where}: sdf_cond '{sdf_cond}' of {timing_type} on {pin} names other "
                                 f"levels than its when '{when}'")
            found[matches[0]] = timing

        missing = [label for label in states if label not in found]
        if missing:
            raise CarryError(f"{self.where(self.pins[pin].line)}: {timing_type} of {pin} has no group "
                             f"for {missing[0]}, but has one for {next(iter(found))}")
        return found

    def constraint_points(self, timing_type, states=None):
        """Constraint tables of one type by (state label, edge, data slew,
        clock slew). 'states' gives the side levels of each state label by
        pin, and a pin left out of it has the one state named by the pin."""
        points = {}
        for pin in self.pins:
            labels = (states or {}).get(pin, {pin: {}})
            groups = self.state_groups(pin, timing_type, labels)
            for edge in EDGES:
                name = CONSTRAINT_TABLES[edge]
                held = {}
                for label, timing in groups.items():
                    tables = timing.children(name)
                    if len(tables) > 1:
                        raise CarryError(f"{self.where(timing.line)}: {timing_type} of {label} has "
                                         f"{len(tables)} {name} tables")
                    held[label] = tables

                # A table that missed its bound is left out of every state's group
                holding = [label for label, tables in held.items() if tables]
                lacking = [label for label, tables in held.items() if not tables]
                if holding and lacking:
                    raise CarryError(f"{self.where(groups[lacking[0]].line)}: {timing_type} of "
                                     f"{lacking[0]} has no {name}, but {holding[0]} has one")

                for label in holding:
                    table = self.table(pin, timing_type, held[label][0], CONSTRAINT_AXES)
                    for i, data in enumerate(table.index[0]):
                        for j, clock in enumerate(table.index[1]):
                            points[(label, edge, data, clock)] = (table.values[i][j], table.line)
        return points

    def delay_entries(self, pin, timing, timing_type, name, related=None):
        """(slew, load, value, line) of the one delay or slew table 'name'."""
        groups = timing.children(name)
        if len(groups) != 1:
            raise CarryError(f"{self.where(timing.line)}: {timing_type} of {pin} has "
                             f"{len(groups)} {name} tables")
        table = self.table(pin, timing_type, groups[0], DELAY_AXES, related)
        for i, slew in enumerate(table.index[0]):
            for j, load in enumerate(table.index[1]):
                yield slew, load, table.values[i][j], table.line

    def delay_points(self):
        """Delay and slew tables of the outputs, by (output, keyed pin,
        table, slew, load). A flip-flop's arcs from its clock are keyed
        without their related pin, a latch's from D (combinational) and from
        its enable (rising_edge) with it."""
        points = {}
        for pin, group in self.pins.items():
            if self.attribute(group, "direction") != "output":
                continue
            arcs = [(timing, self.clock if self.latch else "", "rising_edge")
                    for timing in self.timings(pin, "rising_edge")]
            if self.latch:
                arcs = [(timing, self.attribute(timing, "related_pin"), "combinational")
                        for timing in self.timings(pin, "combinational", through=True)] + arcs
            for timing, keyed, timing_type in arcs:
                related = self.attribute(timing, "related_pin")
                for name in DELAY_TABLES:
                    for slew, load, value, line in self.delay_entries(pin, timing, timing_type, name,
                                                                      related):
                        points[(pin, keyed, name, slew, load)] = (value, line)
        return points

    def async_points(self):
        """Clear and preset tables of the outputs, by (output, related pin,
        table, slew, load)."""
        points = {}
        for pin, group in self.pins.items():
            if self.attribute(group, "direction") != "output":
                continue
            for timing in group.children("timing"):
                timing_type = self.attribute(timing, "timing_type")
                if timing_type not in ASYNC_TABLES:
                    continue
                related = self.attribute(timing, "related_pin")
                if not related or related not in self.pins:
                    raise CarryError(f"{self.where(timing.line)}: {timing_type} of {pin} is related "
                                     f"to '{related}', which is no pin of the cell")
                for name in ASYNC_TABLES[timing_type]:
                    for slew, load, value, line in self.delay_entries(pin, timing, timing_type, name):
                        point = (pin, related, name, slew, load)
                        if point in points:
                            raise CarryError(f"{self.where(line)}: {' '.join(point)} given twice")
                        points[point] = (value, line, timing_type)
        return points

    def capacitances(self):
        found = {}
        for pin, group in self.pins.items():
            if self.attribute(group, "direction") != "input":
                continue
            texts = []
            for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
                text = self.attribute(group, name)
                if not text:
                    raise CarryError(f"{self.where(group.line)}: input pin {pin} has no {name}")
                decimal(text, self.where(group.line), name)
                texts.append(text)
            found[pin] = (*texts, group.line)
        return found


# ============================================================================
# Report tables
# ============================================================================

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CarryError(f"cannot read {what} {path}: {error.strerror}")


def csv_rows(path, columns):
    text = read_text(path, "report table")
    reader = csv.reader(text.splitlines())
    try:
        header = next(reader)
    except StopIteration:
        raise CarryError(f"{path}: empty file")
    if tuple(header) != columns:
        raise CarryError(f"{path}:1: header is not {','.join(columns)}")
    rows = []
    for fields in reader:
        where = f"{path}:{reader.line_num}"
        if len(fields) != len(columns):
            raise CarryError(f"{where}: {len(fields)} fields where {len(columns)} are expected")
        rows.append((where, dict(zip(columns, fields))))
    if not rows:
        raise CarryError(f"{path}: no rows")
    return rows


def index_text(axis, text, where):
    value = float(decimal(text, where, "index"))
    matches = [entry for entry in axis if abs(float(entry) - value) <= 1e-9 * max(1.0, abs(value))]
    if len(matches) != 1:
        raise CarryError(f"{where}: {text} is not an index of the library")
    return matches[0]


def optional_ps(row, column, where):
    text = row[column]
    return None if text == "-" else decimal(text, where, column)


def optional_count(row, column, where):
    text = row[column]
    if text == "-":
        return None
    if not INTEGER_RE.fullmatch(text):
        raise CarryError(f"{where}: {column} '{text}' is not a run count")
    return text


# ============================================================================
# Records
# ============================================================================

def constraint_key(label, edge, data, clock):
    return f"constraint {label} {edge} {number17(float(data) * NS)} {number17(float(clock) * NS)}"


def delay_key(output, slew, load, related=""):
    # A latch's arcs are keyed with their related pin, a flip-flop's without
    pin = f" {related}" if related else ""
    return f"delay {output}{pin} {number17(float(slew) * NS)} {number17(float(load) * PF)}"


def async_key(output, related, slew, load):
    return f"async {output} {related} {number17(float(slew) * NS)} {number17(float(load) * PF)}"


def capacitance_key(pin):
    return f"capacitance {pin}"


def record_line(key, fields):
    for name, value in fields.items():
        if "\t" in value or "\n" in value or "=" in name:
            raise CarryError(f"{key}: field {name} cannot be written on one line")
    return key + "".join(f"\t{name}={fields[name]}" for name in sorted(fields))


def condition_levels(text, separator, pattern, where, what):
    """Side levels of a conjunction in a when or an sdf_cond."""
    levels = {}
    for term in text.split(separator):
        match = pattern.fullmatch(term)
        if not match:
            raise CarryError(f"{where}: {what} '{text}' is not a conjunction of side pin levels")
        if pattern is WHEN_RE:
            pin, level = match[2], "0" if match[1] else "1"
        else:
            pin, level = match[1], match[2]
        if pin in levels:
            raise CarryError(f"{where}: {what} '{text}' names {pin} twice")
        levels[pin] = level
    return levels


def state_levels(label, where):
    """Pin and side levels of a report's pin column. A pin with one state
    is labelled by its name alone, and with several as in SCE(D=1,SCD=0)."""
    match = STATE_RE.fullmatch(label)
    if not match or match[2] == "":
        raise CarryError(f"{where}: pin '{label}' is not a pin or a side state")
    levels = {}
    for term in (match[2].split(",") if match[2] is not None else []):
        level = LEVEL_RE.fullmatch(term)
        if not level:
            raise CarryError(f"{where}: pin '{label}' is not a pin or a side state")
        if level[1] in levels:
            raise CarryError(f"{where}: side state {label} names {level[1]} twice")
        levels[level[1]] = level[2]
    return match[1], levels


def report_value(text, where, what):
    return number17(float(decimal(text, where, what).scaleb(-12)))


def side_states(rows):
    """Side levels of each state label in the report, by pin."""
    states = {}
    for where, row in rows:
        label = row["pin"]
        pin, levels = state_levels(label, where)
        labels = states.setdefault(pin, {})
        if label in labels:
            continue
        for other, other_levels in labels.items():
            if not levels or not other_levels:
                raise CarryError(f"{where}: {label} and {other} are states of one pin, and both must "
                                 f"name their side levels")
            if levels == other_levels:
                raise CarryError(f"{where}: {label} names the same side levels as {other}")
        labels[label] = levels
    return states


def constraint_records(notes, pushout, points_path, carried):
    if notes.latch != pushout.latch:
        raise CarryError(f"{notes.path} and {pushout.path} differ on whether {notes.cell.args[0]} "
                         f"is a latch")
    rows = csv_rows(points_path, POINT_COLUMNS)
    states = side_states(rows)
    tables = {}
    for field, kind, timing_type in TABLE_FIELDS:
        library = notes if kind == "notes" else pushout
        for point, entry in library.constraint_points(library.checked_type(timing_type), states).items():
            tables.setdefault(point, {})[field] = (entry[0], library.where(entry[1]))
    data_axis = sorted({point[2] for point in tables}, key=float)
    clock_axis = sorted({point[3] for point in tables}, key=float)

    records = {}
    seen = set()
    for where, row in rows:
        if row["edge"] not in EDGES:
            raise CarryError(f"{where}: edge '{row['edge']}' is not rise or fall")
        label = row["pin"]
        point = (label, row["edge"], index_text(data_axis, row["data_slew_ns"], where),
                 index_text(clock_axis, row["clock_slew_ns"], where))
        if point not in tables:
            raise CarryError(f"{where}: {' '.join(point)} ns is not a point of the libraries")
        key = constraint_key(*point)
        if key in records:
            raise CarryError(f"{where}: {' '.join(point)} ns given twice")
        seen.add(point)
        fields = {"carried": carried}

        # Searches without a window-end flag in the report
        for field, (value_column, runs_column) in PARTIAL_SEARCHES.items():
            value = optional_ps(row, value_column, where)
            if value is not None:
                fields[field] = seconds(value)
                fields[field + "_ok"] = "1"
            if runs_column and optional_count(row, runs_column, where) is not None:
                fields[field + "_runs"] = row[runs_column]

        # Tccq, written with its run count only
        tccq = optional_ps(row, "tccq_ps", where)
        tccq_runs = optional_count(row, "runs_tccq", where)
        if (tccq is None) != (tccq_runs is None):
            raise CarryError(f"{where}: tccq_ps and runs_tccq must both be given or both be '-'")
        if tccq is not None:
            fields["tccq"] = seconds(tccq)
            fields["tccq_runs"] = tccq_runs

        # A latch runs no hold reference, and its pushout hold is a band
        # search whose closing pulse can fail to capture: the report prints
        # none where the search stands and its record has no D-to-Q
        if notes.latch and row["hold_reference_ps"] != "-":
            raise CarryError(f"{where}: hold_reference_ps '{row['hold_reference_ps']}' on a latch, "
                             f"which has none")
        for field, column in PLAIN_COLUMNS.items():
            if notes.latch and field == "pushout_hold_clock_to_q" and row[column] == "none":
                if row["pushout_hold_ps"] == "-":
                    raise CarryError(f"{where}: {column} is none, but pushout_hold_ps is '-'")
                continue
            value = optional_ps(row, column, where)
            if value is not None:
                fields[field] = seconds(value)
        if row["hold_clock_to_q_ps"] == "none":
            fields["hold_clock_to_q_missing"] = "1"
        else:
            value = optional_ps(row, "hold_clock_to_q_ps", where)
            if value is not None:
                fields["hold_clock_to_q"] = seconds(value)

        runs = optional_count(row, "runs_total", where)
        if runs is not None:
            fields["runs"] = runs
        if row["error"]:
            fields["error"] = row["error"]

        # Table searches, exactly from the state's own table where the
        # library holds one and from the report alone where it was left out
        for field, (value_column, flag_column, runs_column) in SEARCH_COLUMNS.items():
            library_entry = tables[point].get(field)
            if row[value_column] == "-":
                if library_entry:
                    raise CarryError(f"{where}: no {value_column} where {library_entry[1]} has one")
                continue
            flag = row[flag_column]
            if flag not in ("0", "1"):
                raise CarryError(f"{where}: {flag_column} '{flag}' is not 0 or 1")
            if library_entry and flag != "0":
                raise CarryError(f"{where}: {flag_column} is '{flag}', but the library holds the table")
            runs = optional_count(row, runs_column, where)
            if runs is None:
                raise CarryError(f"{where}: no {runs_column}")
            if library_entry:
                fields[field] = table_value(row[value_column], library_entry[0], where, library_entry[1],
                                            value_column)
            else:
                fields[field] = report_value(row[value_column], where, value_column)
            fields[field + "_ok"] = "1"
            fields[field + "_at_window_end"] = flag
            fields[field + "_runs"] = runs
        records[key] = fields

    for point, entry in tables.items():
        if point not in seen:
            field = sorted(entry)[0]
            raise CarryError(f"{points_path}: no row for {' '.join(point)} ns, which "
                             f"{entry[field][1]} holds")
    return {key: record_line(key, fields) for key, fields in records.items()}


def async_records(notes, async_path, carried):
    points = notes.async_points()
    slews = sorted({point[3] for point in points}, key=float)
    loads = sorted({point[4] for point in points}, key=float)

    fields_of = {}
    seen = set()
    for where, row in csv_rows(async_path, ASYNC_COLUMNS):
        table = row["table"]
        timing_type = row["timing_type"]
        if timing_type not in ASYNC_TABLES or table not in ASYNC_TABLES[timing_type]:
            raise CarryError(f"{where}: table '{table}' is not one of a {timing_type} arc")
        point = (row["output"], row["related_pin"], table, index_text(slews, row["slew_ns"], where),
                 index_text(loads, row["load_pf"], where))
        if point not in points:
            raise CarryError(f"{where}: {' '.join(point)} is not a point of {notes.path}")
        if point in seen:
            raise CarryError(f"{where}: {' '.join(point)} given twice")
        seen.add(point)
        library_text, line, library_type = points[point]
        if library_type != timing_type:
            raise CarryError(f"{where}: {timing_type} where {notes.where(line)} has {library_type}")
        if row["slipcq_ps"] == "-":
            raise CarryError(f"{where}: no slipcq_ps where {notes.where(line)} has one")
        if not SLOWEST_STATE_RE.fullmatch(row["slowest_state"]):
            raise CarryError(f"{where}: slowest_state '{row['slowest_state']}' is not a side state")
        key = async_key(point[0], point[1], point[3], point[4])
        fields = fields_of.setdefault(key, {"carried": carried, "slowest_state": row["slowest_state"]})
        if fields["slowest_state"] != row["slowest_state"]:
            raise CarryError(f"{where}: slowest_state '{row['slowest_state']}' differs from "
                             f"'{fields['slowest_state']}' of the same point")
        fields[table] = table_value(row["slipcq_ps"], library_text, where, notes.where(line), table)

    for point, (_, line, _) in points.items():
        if point not in seen:
            raise CarryError(f"{async_path}: no row for {' '.join(point)}, which "
                             f"{notes.where(line)} holds")
    return {key: record_line(key, fields) for key, fields in fields_of.items()}


def point_text(point):
    # A flip-flop's delay points are keyed without a related pin
    return " ".join(part for part in point if part)


def delay_records(notes, pushout, delays_path, carried):
    points = notes.delay_points()
    others = pushout.delay_points()
    for point in sorted(set(points) | set(others)):
        if point not in points or point not in others or points[point][0] != others[point][0]:
            raise CarryError(f"{point_text(point)}: {notes.path} and {pushout.path} differ")
    slews = sorted({point[3] for point in points}, key=float)
    loads = sorted({point[4] for point in points}, key=float)

    fields_of = {}
    seen = set()
    for where, row in csv_rows(delays_path, LATCH_DELAY_COLUMNS if notes.latch else DELAY_COLUMNS):
        if row["table"] not in DELAY_TABLES:
            raise CarryError(f"{where}: table '{row['table']}' is not a delay or slew table")
        point = (row["output"], row.get("related_pin", ""), row["table"],
                 index_text(slews, row["slew_ns"], where), index_text(loads, row["load_pf"], where))
        if point not in points:
            raise CarryError(f"{where}: {point_text(point)} is not a point of {notes.path}")
        if point in seen:
            raise CarryError(f"{where}: {point_text(point)} given twice")
        seen.add(point)
        library_text, line = points[point]
        if row["slipcq_ps"] == "-":
            raise CarryError(f"{where}: no slipcq_ps where {notes.where(line)} has one")
        key = delay_key(point[0], point[3], point[4], point[1])
        fields = fields_of.setdefault(key, {"carried": carried})
        fields[point[2]] = table_value(row["slipcq_ps"], library_text, where, notes.where(line),
                                       row["table"])

    for point, (_, line) in points.items():
        if point not in seen:
            raise CarryError(f"{delays_path}: no row for {point_text(point)}, which "
                             f"{notes.where(line)} holds")
    return {key: record_line(key, fields) for key, fields in fields_of.items()}


def capacitance_records(notes, pushout, carried):
    found = notes.capacitances()
    if {pin: texts[:3] for pin, texts in found.items()} != \
            {pin: texts[:3] for pin, texts in pushout.capacitances().items()}:
        raise CarryError(f"input capacitances of {notes.path} and {pushout.path} differ")
    records = {}
    for pin, (rise, fall, mean, line) in found.items():
        key = capacitance_key(pin)
        rise_value, fall_value = capacitance_values(rise, fall, mean, notes.where(line))
        fields = {"carried": carried, "rise_capacitance": rise_value, "fall_capacitance": fall_value}
        records[key] = record_line(key, fields)
    return records


def carry(cell, notes_path, pushout_path, points_path, delays_path, async_path=None):
    try:
        notes = Library(notes_path, cell)
        pushout = Library(pushout_path, cell)
        constraints = constraint_records(notes, pushout, points_path,
                                         f"{notes_path},{pushout_path},{points_path}")
        delays = delay_records(notes, pushout, delays_path, f"{notes_path},{delays_path}")
        capacitances = capacitance_records(notes, pushout, f"{notes_path}")
        async_arcs = notes.async_points()
        values = {point: (entry[0], entry[2]) for point, entry in async_arcs.items()}
        if values != {point: (entry[0], entry[2]) for point, entry in pushout.async_points().items()}:
            raise CarryError(f"clear and preset tables of {notes_path} and {pushout_path} differ")
        if async_arcs and not async_path:
            raise CarryError(f"{notes_path} holds clear or preset arcs of {cell}, and no report of "
                             f"them was given")
        asynchronous = async_records(notes, async_path, f"{notes_path},{async_path}") if async_path else {}
    except GateError as error:
        raise CarryError(str(error)) from error
    records = {**constraints, **delays, **capacitances, **asynchronous}
    counts = {"constraint": len(constraints), "delay": len(delays), "capacitance": len(capacitances),
              "async": len(asynchronous)}
    return records, counts


def check_job_list(records, jobs_path):
    listed = set()
    for line in read_text(jobs_path, "job list").splitlines():
        if line.strip():
            listed.add(line.strip())
    if not listed:
        raise CarryError(f"{jobs_path}: no job")
    missing = sorted(listed - set(records))
    extra = sorted(set(records) - listed)
    if missing or extra:
        raise CarryError(f"{jobs_path}: {len(missing)} jobs without a record (first "
                         f"'{(missing or ['-'])[0]}'), {len(extra)} records of no job (first "
                         f"'{(extra or ['-'])[0]}')")


# ============================================================================
# Command
# ============================================================================

def main(argv):
    parser = argparse.ArgumentParser(description="Job records from a committed library pair and its reports")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--notes", required=True, help="min_dq setup and glitch hold library")
    parser.add_argument("--pushout", required=True, help="pushout setup and hold library")
    parser.add_argument("--points", required=True, help="points.csv of the cell")
    parser.add_argument("--delays", required=True, help="delays.csv of the cell")
    parser.add_argument("--async", dest="async_report", help="async.csv of the cell, for its clear and preset arcs")
    parser.add_argument("--out", required=True, help="records file to write")
    parser.add_argument("--jobs", help="job keys of the grid, as slipcq jobs prints them")
    options = parser.parse_args(argv)

    try:
        records, counts = carry(options.cell, options.notes, options.pushout, options.points,
                                options.delays, options.async_report)
        if options.jobs:
            check_job_list(records, options.jobs)
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("".join(records[key] + "\n" for key in sorted(records)))
    except CarryError as error:
        print(f"carry_records: {error}", file=sys.stderr)
        return 1
    print(f"{options.cell}: {len(records)} records ({counts['constraint']} constraint, "
          f"{counts['delay']} delay, {counts['capacitance']} capacitance, {counts['async']} clear and "
          f"preset) in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
