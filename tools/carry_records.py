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

# Record field, library and timing type of each constraint table
TABLE_FIELDS = (("setup",         "notes",   "setup_rising"),
                ("hold",          "notes",   "hold_rising"),
                ("pushout_setup", "pushout", "setup_rising"),
                ("pushout_hold",  "pushout", "hold_rising"))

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

    def where(self, line):
        return f"{self.path}:{line}"

    def attribute(self, group, name):
        return group.attribute(name, self.path, "")

    def table(self, pin, timing_type, group, axes):
        table = arc_record.Table(None, self.cell.args[0], pin, self.clock, timing_type, group.kind,
                                 group.line)
        arc_record.read_table(table, group, self.templates, self.path)
        if table.variables != axes:
            raise CarryError(f"{self.where(group.line)}: template {table.template} has axes "
                             f"{', '.join(table.variables)}, not {', '.join(axes)}")
        return table

    def timings(self, pin, timing_type):
        found = []
        for timing in self.pins[pin].children("timing"):
            if self.attribute(timing, "timing_type") != timing_type:
                continue
            related = self.attribute(timing, "related_pin")
            if related != self.clock:
                raise CarryError(f"{self.where(timing.line)}: {timing_type} of {pin} is related "
                                 f"to '{related}', not the clock {self.clock}")
            found.append(timing)
        if len(found) > 1:
            raise CarryError(f"{self.where(found[1].line)}: {timing_type} given twice on {pin}")
        return found

    def constraint_points(self, timing_type):
        points = {}
        for pin in self.pins:
            for timing in self.timings(pin, timing_type):
                for edge in EDGES:
                    # A table that missed its bound is left out of the group
                    groups = timing.children(CONSTRAINT_TABLES[edge])
                    if not groups:
                        continue
                    if len(groups) > 1:
                        raise CarryError(f"{self.where(timing.line)}: {timing_type} of {pin} has "
                                         f"{len(groups)} {CONSTRAINT_TABLES[edge]} tables")
                    table = self.table(pin, timing_type, groups[0], CONSTRAINT_AXES)
                    for i, data in enumerate(table.index[0]):
                        for j, clock in enumerate(table.index[1]):
                            points[(pin, edge, data, clock)] = (table.values[i][j], table.line)
        return points

    def delay_entries(self, pin, timing, timing_type, name):
        """(slew, load, value, line) of the one delay or slew table 'name'."""
        groups = timing.children(name)
        if len(groups) != 1:
            raise CarryError(f"{self.where(timing.line)}: {timing_type} of {pin} has "
                             f"{len(groups)} {name} tables")
        table = self.table(pin, timing_type, groups[0], DELAY_AXES)
        for i, slew in enumerate(table.index[0]):
            for j, load in enumerate(table.index[1]):
                yield slew, load, table.values[i][j], table.line

    def delay_points(self):
        points = {}
        for pin, group in self.pins.items():
            if self.attribute(group, "direction") != "output":
                continue
            for timing in self.timings(pin, "rising_edge"):
                for name in DELAY_TABLES:
                    for slew, load, value, line in self.delay_entries(pin, timing, "rising_edge", name):
                        points[(pin, name, slew, load)] = (value, line)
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


def delay_key(output, slew, load):
    return f"delay {output} {number17(float(slew) * NS)} {number17(float(load) * PF)}"


def async_key(output, related, slew, load):
    return f"async {output} {related} {number17(float(slew) * NS)} {number17(float(load) * PF)}"


def capacitance_key(pin):
    return f"capacitance {pin}"


def record_line(key, fields):
    for name, value in fields.items():
        if "\t" in value or "\n" in value or "=" in name:
            raise CarryError(f"{key}: field {name} cannot be written on one line")
    return key + "".join(f"\t{name}={fields[name]}" for name in sorted(fields))


def state_pin(label):
    # A side-state label names its pin first, as in SCE(D=1,SCD=0)
    return label.split("(", 1)[0]


def report_value(text, where, what):
    return number17(float(decimal(text, where, what).scaleb(-12)))


def constraint_records(notes, pushout, points_path, carried):
    tables = {}
    for field, kind, timing_type in TABLE_FIELDS:
        library = notes if kind == "notes" else pushout
        for point, entry in library.constraint_points(timing_type).items():
            tables.setdefault(point, {})[field] = (entry[0], library.where(entry[1]))
    data_axis = sorted({point[2] for point in tables}, key=float)
    clock_axis = sorted({point[3] for point in tables}, key=float)

    records = {}
    states = {}
    for where, row in csv_rows(points_path, POINT_COLUMNS):
        if row["edge"] not in EDGES:
            raise CarryError(f"{where}: edge '{row['edge']}' is not rise or fall")
        label = row["pin"]
        point = (state_pin(label), row["edge"], index_text(data_axis, row["data_slew_ns"], where),
                 index_text(clock_axis, row["clock_slew_ns"], where))
        if point not in tables:
            raise CarryError(f"{where}: {' '.join(point)} ns is not a point of the libraries")
        key = constraint_key(label, *point[1:])
        if key in records:
            raise CarryError(f"{where}: {label} {' '.join(point[1:])} ns given twice")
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

        for field, column in PLAIN_COLUMNS.items():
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
        records[key] = fields
        states.setdefault(point, []).append((where, row, fields))

    # Table searches. Where the library holds the table, its entry is the
    # larger value of the pin's side states, so the largest report figure
    # takes the library's digits and the others stay at or below it. A table
    # left out of the library is carried from the report alone.
    for point, rows in states.items():
        for field, (value_column, flag_column, runs_column) in SEARCH_COLUMNS.items():
            in_library = field in tables[point]
            for where, row, fields in rows:
                if row[value_column] == "-":
                    if in_library:
                        raise CarryError(f"{where}: no {value_column} where "
                                         f"{tables[point][field][1]} has one")
                    continue
                flag = row[flag_column]
                if flag not in ("0", "1"):
                    raise CarryError(f"{where}: {flag_column} '{flag}' is not 0 or 1")
                if in_library and flag != "0":
                    raise CarryError(f"{where}: {flag_column} is '{flag}', but the library holds the table")
                runs = optional_count(row, runs_column, where)
                if runs is None:
                    raise CarryError(f"{where}: no {runs_column}")
                fields[field] = report_value(row[value_column], where, value_column)
                fields[field + "_ok"] = "1"
                fields[field + "_at_window_end"] = flag
                fields[field + "_runs"] = runs
            if not in_library:
                continue

            library_text, library_where = tables[point][field]
            where, row, fields = max(rows, key=lambda entry: decimal(entry[1][value_column], entry[0],
                                                                     value_column))
            largest = table_value(row[value_column], library_text, where, library_where, value_column)
            fields[field] = largest
            for other_where, other_row, other_fields in rows:
                if other_fields is fields:
                    continue
                value = min(float(other_fields[field]), float(largest))
                if report_number(value) != other_row[value_column]:
                    raise CarryError(f"{other_where}: {value_column} {other_row[value_column]} ps lies "
                                     f"above {library_text} ns at {library_where}, the larger value of "
                                     f"the side states")
                other_fields[field] = number17(value)

    for point, entry in tables.items():
        if point not in states:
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


def delay_records(notes, pushout, delays_path, carried):
    points = notes.delay_points()
    others = pushout.delay_points()
    for point in sorted(set(points) | set(others)):
        if point not in points or point not in others or points[point][0] != others[point][0]:
            raise CarryError(f"{' '.join(point)}: {notes.path} and {pushout.path} differ")
    slews = sorted({point[2] for point in points}, key=float)
    loads = sorted({point[3] for point in points}, key=float)

    fields_of = {}
    seen = set()
    for where, row in csv_rows(delays_path, DELAY_COLUMNS):
        if row["table"] not in DELAY_TABLES:
            raise CarryError(f"{where}: table '{row['table']}' is not a delay or slew table")
        point = (row["output"], row["table"], index_text(slews, row["slew_ns"], where),
                 index_text(loads, row["load_pf"], where))
        if point not in points:
            raise CarryError(f"{where}: {' '.join(point)} is not a point of {notes.path}")
        if point in seen:
            raise CarryError(f"{where}: {' '.join(point)} given twice")
        seen.add(point)
        library_text, line = points[point]
        if row["slipcq_ps"] == "-":
            raise CarryError(f"{where}: no slipcq_ps where {notes.where(line)} has one")
        key = delay_key(point[0], point[2], point[3])
        fields = fields_of.setdefault(key, {"carried": carried})
        fields[point[1]] = table_value(row["slipcq_ps"], library_text, where, notes.where(line),
                                       row["table"])

    for point, (_, line) in points.items():
        if point not in seen:
            raise CarryError(f"{delays_path}: no row for {' '.join(point)}, which "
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
