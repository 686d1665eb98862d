#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# timed_paths.py -- timed flip-flop and latch paths in OpenSTA against ngspice
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from decimal import Decimal
from pathlib import Path

from gate_common import (EDGES, NUMBER_RE, PS_PER_NS, GateError, last_line, number,
                         positive_count, read_text, readable_library, row_fields, run_gate,
                         sta_environment)

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

CASES  = ROOT / "tests" / "cases" / "timed_paths.csv"
SCRIPT = ROOT / "sta" / "timed_path.tcl"

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# Ports in the order of the kit's subcircuits, output first. The kit ships
# no clock buffer, so a clock fanout uses one of its plain buffers too.
FLOPS = {
    "sg13g2_dfrbp_1":  ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"),
    "sg13g2_dfrbp_2":  ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"),
    "sg13g2_dfrbpq_1": ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"),
    "sg13g2_sdfbbp_1": ("Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B",
                        "VDD", "VSS"),
}
LATCHES = {
    "sg13g2_dlhq_1":   ("Q", "D", "GATE", "VDD", "VSS"),
}
BUFFERS = {
    "sg13g2_buf_1":  ("X", "A", "VDD", "VSS"),
    "sg13g2_buf_2":  ("X", "A", "VDD", "VSS"),
    "sg13g2_buf_4":  ("X", "A", "VDD", "VSS"),
}
GATES = dict(BUFFERS, sg13g2_inv_1=("Y", "A", "VDD", "VSS"))
INVERTING = ("sg13g2_inv_1",)
REFERENCE = "sg13g2_dfrbp_1"
NO_BUFFER = "none"

CLOCK_PIN       = "CLK"
GATE_PIN        = "GATE"
DATA_PIN        = "D"
OUTPUT_PIN      = "Q"
INVERTED_PIN    = "Q_N"
SCAN_DATA_PIN   = "SCD"
SCAN_ENABLE_PIN = "SCE"
TIE_HIGH        = ("RESET_B", "SET_B")
TIE_LOW         = (SCAN_DATA_PIN, SCAN_ENABLE_PIN)
BUFFER_INPUT    = "A"
INPUTS          = (CLOCK_PIN, GATE_PIN, DATA_PIN, BUFFER_INPUT) + TIE_HIGH + TIE_LOW
SUPPLIES        = {"VDD": "vdd", "VSS": "0"}
FANOUT          = 4

# ----------------------------------------------------------------------------
# Kit and corner
# ----------------------------------------------------------------------------
MODELS      = ".lib cornerMOSlv.lib mos_tt"
NETLIST     = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT   = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
ONE_THREAD  = "\nset num_threads=1\n"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
VDD         = 1.2      # V
TEMP        = 25       # C

# ----------------------------------------------------------------------------
# Bench timeline
# ----------------------------------------------------------------------------
SLEW_SPAN     = 0.6      # 20-80 % share of a straight ramp
LOW_SHARE     = 0.2      # of VDD, slew thresholds
HIGH_SHARE    = 0.8
FAST_SLEW_NS  = 0.0186   # ns, preparatory clock edges and clock falls
DATA_SLEW_NS  = 0.1      # ns, launch flop D, off the timed path
START_NS      = 0.2      # ns, clock low ahead of the first rise
HIGH_NS       = 1.0      # ns, clock high
LOW_NS        = 1.0      # ns, clock low between preparatory rises
DATA_LEAD_NS  = 0.5      # ns, clock fall end to launch data ramp start
SETTLE_NS     = 1.0      # ns, launch data settled ahead of the test ramp
AFTER_NS      = 1.5      # ns, observation after the test ramp ends
PREP_EDGES    = 2        # clock rises ahead of the test edge
SETTLED_SHARE = 0.05     # of VDD, distance from a rail that counts as settled
PLAN_LIMIT_PS = 0.05     # measured clock crossing against its plan

# Launch data that settles 1 ns ahead of the test ramp still delays the
# launch clock-to-Q by about 0.03 ps against 2.5 ns ahead, which is left as it
# is to keep the runs short.

# Without a wire load the capture pin sees transitions of 16 to 20 ps, which a
# 10 ps step overstates by 1 to 2 ps, so the step is 1 ps (a 0.5 ps step moves
# them by less than 0.1 ps).
STEP_NS       = 0.001    # ns, print and maximum step

# ----------------------------------------------------------------------------
# Pass limit
# ----------------------------------------------------------------------------
BOUND = Decimal("0.10")  # of the ngspice value, arrival and slew alike

STA_TIME_LIMIT   = 300   # s for the OpenSTA run
SPICE_TIME_LIMIT = 900   # s for one ngspice run

QUANTITIES = ("arrival", "slew")


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
def close(seen, wanted, tolerance):
    return abs(seen - wanted) <= tolerance


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
# flop: launch Q drives the capture D over the net 'stage'.
# data_fanout: launch Q drives the buffer over 'stage', and the buffer drives
#   the D pins of four capture flops over 'fanout'.
# clock_fanout: the ideal clock drives the buffer, whose output 'tree' clocks
#   the launch flop and three capture flops. The launch Q drives one capture D
#   over 'stage'.
# scan: launch Q drives the capture SCD over 'stage', with SCE high and D low
#   on both scan flops.
# reset_q to set_q_n: an ideal source asserts RESET_B or SET_B of the launch
#   flop with the clock idle. The named output drives the gate over 'stage',
#   and the gate drives the capture D over 'gated'.
# latch: launch Q drives the D pin of the latch latch0 over 'stage'. The
#   clock drives GATE, so the latch opens at the launch edge, and its Q
#   drives a flop of the launch cell, ff2, over 'latched'.
# Every other path ends at ff2's D or SCD pin, and the wire load sits on
# 'stage'.
ASYNC = {
    "reset_q":   ("RESET_B", OUTPUT_PIN),
    "reset_q_n": ("RESET_B", INVERTED_PIN),
    "set_q":     ("SET_B", OUTPUT_PIN),
    "set_q_n":   ("SET_B", INVERTED_PIN),
}
KINDS = ("flop", "data_fanout", "clock_fanout", "scan", "latch") + tuple(ASYNC)
NETS = {
    "flop":         ("stage",),
    "data_fanout":  ("stage", "fanout"),
    "clock_fanout": ("stage", "tree"),
    "scan":         ("stage",),
    "latch":        ("stage", "latched"),
}
TEMPLATES = {
    "flop":         HERE / "timed_path.sp",
    "data_fanout":  HERE / "timed_path_data_fanout.sp",
    "clock_fanout": HERE / "timed_path_clock_fanout.sp",
    "scan":         HERE / "timed_path_scan.sp",
    "latch":        HERE / "timed_path_latch.sp",
}
NETS.update({kind: ("stage", "gated") for kind in ASYNC})
TEMPLATES.update({kind: HERE / "timed_path_async.sp" for kind in ASYNC})

# An asynchronous path has one report and one run, for the asserting edge.
# Both pins are active low.
ASSERT = "assert"


def level_after(pin, output):
    """Output level once the pin is asserted."""
    cleared = pin == "RESET_B"
    return 0.0 if cleared == (output == OUTPUT_PIN) else VDD


def short(cell):
    return cell.removeprefix("sg13g2_")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
CASE_COLUMNS = ("path", "launch", "capture", "buffer", "launch_slew_ns", "wire_load_pf")


class Case:
    def __init__(self, slew, load, kind="flop", launch=REFERENCE, capture=REFERENCE,
                 buffer=NO_BUFFER):
        self.slew = slew
        self.load = load
        self.kind = kind
        self.launch = launch
        self.capture = capture
        self.buffer = buffer
        self.pin, self.output = ASYNC.get(kind, (None, OUTPUT_PIN))

    def asynchronous(self):
        return self.pin is not None

    def edges(self):
        return (ASSERT,) if self.asynchronous() else EDGES

    def launch_edge(self):
        """Edge at the launch output of an asynchronous path."""
        return "rise" if level_after(self.pin, self.output) == VDD else "fall"

    def capture_edge(self, edge):
        if not self.asynchronous():
            return edge
        flipped = {"rise": "fall", "fall": "rise"}
        launched = self.launch_edge()
        return flipped[launched] if self.buffer in INVERTING else launched

    def capture_pin(self):
        return SCAN_DATA_PIN if self.kind == "scan" else DATA_PIN

    def capture_instance(self):
        return "latch0" if self.kind == "latch" else "ff2"

    def key(self):
        return (self.kind, self.launch, self.capture, self.buffer, self.slew, self.load)

    def path_name(self):
        """None for the reference flop path, whose figures keep their
        original names."""
        if self.kind == "flop":
            if self.launch == self.capture == REFERENCE:
                return None
            return f"{short(self.launch)}-{short(self.capture)}"
        if self.kind == "data_fanout":
            return f"{short(self.launch)}-{short(self.buffer)}-{FANOUT}x{short(self.capture)}"
        if self.kind == "scan":
            return f"scan-{short(self.launch)}-{short(self.capture)}"
        if self.kind == "latch":
            return f"{short(self.launch)}-{short(self.capture)}-{short(self.launch)}"
        if self.asynchronous():
            return (f"{self.pin}-{short(self.launch)}-{self.output}-{short(self.buffer)}"
                    f"-{short(self.capture)}")
        if self.launch == self.capture:
            return f"clock-{short(self.buffer)}-{FANOUT}x{short(self.capture)}"
        return (f"clock-{short(self.buffer)}-{short(self.launch)}"
                f"+{FANOUT - 1}x{short(self.capture)}")

    def label(self, pin=None):
        point = f"{float(self.slew):g}ns/{float(self.load) * 1e3:g}fF"
        parts = [part for part in (self.path_name(), pin) if part]
        return "/".join(parts + [point])

    def point(self):
        return f"{self.slew},{self.load}"

    def sta_path(self):
        if self.asynchronous():
            return f"async,{self.launch},{self.capture},{self.buffer},{self.pin},{self.output}"
        return f"{self.kind},{self.launch},{self.capture},{self.buffer}"

    def cells(self):
        names = [self.launch, self.capture]
        return names + ([self.buffer] if self.buffer != NO_BUFFER else [])


def parse_cases(text, source="cases"):
    lines = text.splitlines()
    if not lines:
        raise GateError(f"{source}: empty file")
    header = [field.strip() for field in lines[0].split(",")]
    if header != list(CASE_COLUMNS):
        raise GateError(f"{source}: header '{lines[0]}' is not '{','.join(CASE_COLUMNS)}'")

    cases = []
    for index, line in enumerate(lines[1:], 2):
        where = f"{source}:{index}"
        kind, launch, capture, buffer, slew_text, load_text = \
            row_fields(line, CASE_COLUMNS, where)
        if kind not in KINDS:
            raise GateError(f"{where}: path '{kind}' is not one of {', '.join(KINDS)}")
        captures = LATCHES if kind == "latch" else FLOPS
        for role, cell, known in (("launch", launch, FLOPS), ("capture", capture, captures)):
            if cell not in known:
                raise GateError(f"{where}: {role} cell '{cell}' of a {kind} path is not one "
                                f"of {', '.join(known)}")
        if kind in ("flop", "scan", "latch") and buffer != NO_BUFFER:
            raise GateError(f"{where}: a {kind} path has buffer '{NO_BUFFER}', not '{buffer}'")
        if kind in ASYNC and buffer not in GATES:
            raise GateError(f"{where}: gate '{buffer}' is not one of {', '.join(GATES)}")
        if kind.endswith("_fanout") and buffer not in BUFFERS:
            raise GateError(f"{where}: buffer '{buffer}' is not one of {', '.join(BUFFERS)}")
        slew = number(slew_text, f"{where}: launch slew")
        load = number(load_text, f"{where}: wire load")
        if slew <= 0:
            raise GateError(f"{where}: launch slew '{slew_text}' is not positive")
        if load < 0:
            raise GateError(f"{where}: wire load '{load_text}' is negative")
        case = Case(slew, load, kind, launch, capture, buffer)
        needed = [(launch, pin) for pin in (case.pin, case.output) if pin]
        if kind == "scan":
            needed += [(cell, pin) for cell in (launch, capture)
                       for pin in (SCAN_DATA_PIN, SCAN_ENABLE_PIN)]
        for cell, pin in needed:
            if pin not in FLOPS[cell]:
                raise GateError(f"{where}: {cell} has no pin {pin} for a {kind} path")
        if any(other.key() == case.key() for other in cases):
            raise GateError(f"{where}: case given twice")
        cases.append(case)
    if not cases:
        raise GateError(f"{source}: no case")
    return cases


# ----------------------------------------------------------------------------
# Kit buffer library
# ----------------------------------------------------------------------------
CELL_HEAD_RE = re.compile(r"\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)\s*")


def top_groups(text):
    """(head, start, end) of every group directly inside the library group.
    Comments and strings are skipped, and the library group must close at
    the end of the text."""
    groups = []
    depth = 0
    statement = 0
    head = None
    index = 0
    closed = False
    while index < len(text) and not closed:
        if text.startswith("/*", index):
            end = text.find("*/", index + 2)
            if end < 0:
                raise GateError("Liberty text has an unclosed comment")
            index = end + 2
            continue
        char = text[index]
        if char == '"':
            end = index + 1
            while end < len(text) and text[end] != '"':
                end += 2 if text[end] == "\\" else 1
            if end >= len(text):
                raise GateError("Liberty text has an unclosed string")
            index = end + 1
            continue
        if char == "{":
            depth += 1
            if depth == 2:
                head = (text[statement:index], statement)
        elif char == "}":
            if depth == 0:
                raise GateError("Liberty text closes a group it never opened")
            if depth == 2:
                groups.append((head[0], head[1], index + 1))
            depth -= 1
            closed = depth == 0
        if char in "{};" and depth <= 1:
            statement = index + 1
        index += 1
    if not closed:
        raise GateError("Liberty text ends inside a group")
    if text[index:].strip():
        raise GateError("Liberty text goes on after its library group")
    return groups


def cell_library(text, names):
    """The header of a Liberty library and the named cell groups, as a
    library that holds no other cell."""
    groups = top_groups(text)
    cells = []
    for head, start, end in groups:
        match = CELL_HEAD_RE.fullmatch(head)
        if match:
            cells.append((match.group(1), start, end))
    if not cells:
        raise GateError("Liberty text holds no cell group")
    header_end = cells[0][1]
    if any(not CELL_HEAD_RE.fullmatch(head) and start > header_end
           for head, start, _ in groups):
        raise GateError("Liberty text holds a group other than a cell after its first cell")

    parts = [text[:header_end]]
    for name in names:
        found = [(start, end) for cell, start, end in cells if cell == name]
        if len(found) != 1:
            raise GateError(f"Liberty text holds {len(found)} cell groups {name}, not one")
        start, end = found[0]
        parts.append(text[start:end])
    parts.append("\n}\n")
    return "".join(parts)


# ----------------------------------------------------------------------------
# OpenSTA output
# ----------------------------------------------------------------------------
MARKER = "=== "
FLOP_LINE  = "(rising edge-triggered flip-flop clocked by clock)"
LATCH_LINE = "(positive level-sensitive latch clocked by clock)"
PORT_LINE  = "(input port clocked by clock)"
NO_PATHS  = "No paths found."
COLUMNS = ("Cap", "Slew", "Delay", "Time")

# Reported values carry six decimals, so equal quantities may differ by one
# unit in the last digit.
REPORT_TOLERANCE = Decimal("2e-6")   # ns or pF
WIRE_TOLERANCE   = Decimal("1e-6")   # pF, OpenSTA keeps loads in single precision


class PathReport:
    """Arrival and slew at the capture pin in ps, the clock arrival at the
    clock pins in ps on a clock fanout, the arrival at the launch output in
    ps on an asynchronous path, the arrival at the latch's Q in ps on a
    latch path, and the load each driver row was looked up at by net."""

    def __init__(self, arrival_ps, slew_ps, caps, clock_ps=None, output_ps=None,
                 latched_ps=None):
        self.arrival_ps = arrival_ps
        self.slew_ps = slew_ps
        self.caps = caps
        self.clock_ps = clock_ps
        self.output_ps = output_ps
        self.latched_ps = latched_ps


def split_sections(text, cases):
    """Report text by ('path', case index, edge), ('through', case index,
    edge) on a latch path, and ('net', case index, net). The markers must
    come in the order the script writes them."""
    expected = []
    for index, case in enumerate(cases):
        for edge in case.edges():
            sections = ("path", "through") if case.kind == "latch" else ("path",)
            for section in sections:
                expected.append(((section, index, edge),
                                 [section, str(index + 1), case.slew, case.load, edge]))
        for net in NETS[case.kind]:
            expected.append((("net", index, net), ["net", str(index + 1), net]))
    expected.append((("end",), ["end"]))

    sections = {}
    current = None
    order = iter(expected)
    for line in text.splitlines():
        if line.startswith(MARKER):
            key, words = next(order, (None, None))
            if key is None:
                raise GateError(f"OpenSTA marker '{line}' after the end")
            seen = line[len(MARKER):].split()
            wanted = " ".join(map(str, words))
            if len(seen) != len(words) or seen[0] != words[0] or seen[1:2] != words[1:2] \
                    or seen[-1] != words[-1]:
                raise GateError(f"OpenSTA marker '{line}' where '{wanted}' is expected")
            if words[0] in ("path", "through"):
                echoed = (number(seen[2], "slew"), number(seen[3], "load"))
                if echoed != (words[2], words[3]):
                    raise GateError(f"OpenSTA marker '{line}' is not for "
                                    f"{words[2]},{words[3]}")
            current = key
            sections[key] = []
            continue
        if current is None or current == ("end",):
            if line.strip():
                raise GateError(f"unparsed OpenSTA line '{line}'")
            continue
        sections[current].append(line)

    if ("end",) not in sections:
        raise GateError("OpenSTA output ends early")
    return {key: "\n".join(lines) for key, lines in sections.items() if key != ("end",)}


def header_columns(line):
    """Character spans of the four value columns and the start of the
    description, taken from the column header."""
    spans = []
    start = 0
    for word in COLUMNS:
        at = line.find(word, start)
        if at < 0:
            raise GateError(f"unparsed OpenSTA header '{line}'")
        spans.append((start, at + len(word)))
        start = at + len(word)
    return spans, start


def row_values(line, spans, description_start):
    values = []
    for start, end in spans:
        field = line[start:end].strip()
        if field and not NUMBER_RE.fullmatch(field):
            raise GateError(f"unparsed OpenSTA line '{line}'")
        values.append(Decimal(field) if field else None)
    if any(line[end:end + 1].strip() for _, end in spans[:-1]):
        raise GateError(f"unparsed OpenSTA line '{line}'")
    return dict(zip(COLUMNS, values)), line[description_start:].strip()


DRIVER = ("Cap", "Slew", "Delay", "Time")
PIN    = ("Slew", "Time")
TIME   = ("Time",)


def arrow_of(edge):
    return "^" if edge == "rise" else "v"


def async_rows(case):
    """Rows of an asynchronous path, from the input port through the gate."""
    port = case.pin.lower()
    launched, captured = arrow_of(case.launch_edge()), arrow_of(case.capture_edge(ASSERT))
    output = ports_of(case.buffer)[0]
    return [
        ("edge",     "clock clock (rise edge)",                     TIME),
        ("latency",  "clock network delay (ideal)",                 TIME),
        ("external", "v input external delay",                      TIME),
        ("source",   f"v {port} (in)",                              DRIVER),
        ("launch",   f"{launched} ff1/{case.output} ({case.launch})", DRIVER),
        ("gate",     f"{captured} gate0/{output} ({case.buffer})",   DRIVER),
        ("capture",  f"{captured} ff2/{DATA_PIN} ({case.capture})",  PIN),
        ("arrival",  "data arrival time",                           TIME),
    ]


def path_rows(case, edge):
    """(role, description, needed columns) of the data path rows, in order."""
    if case.asynchronous():
        return async_rows(case)
    arrow = arrow_of(edge)
    launch, capture, buffer = case.launch, case.capture, case.buffer
    buffer_output = ports_of(buffer)[0] if buffer != NO_BUFFER else None
    if case.kind == "clock_fanout":
        rows = [
            ("edge",    "clock clock (rise edge)",           TIME),
            ("latency", "clock source latency",              TIME),
            ("source",  "^ clock (in)",                      PIN),
            ("tree",    f"^ buf0/{buffer_output} ({buffer})", DRIVER),
        ]
    else:
        rows = [
            ("edge",    "clock clock (rise edge)",           TIME),
            ("latency", "clock network delay (ideal)",       TIME),
        ]
    rows += [
        ("clock_pin", f"^ ff1/{CLOCK_PIN} ({launch})",       PIN),
        ("launch",    f"{arrow} ff1/{OUTPUT_PIN} ({launch})", DRIVER),
    ]
    if case.kind == "data_fanout":
        rows.append(("buffer", f"{arrow} buf0/{buffer_output} ({buffer})", DRIVER))
    rows += [
        ("capture", f"{arrow} {case.capture_instance()}/{case.capture_pin()} ({capture})", PIN),
        ("arrival", "data arrival time",                     TIME),
    ]
    return rows


def through_rows(case, edge):
    """Rows of the path that starts at the open latch's D pin and ends at
    ff2's D pin."""
    arrow = arrow_of(edge)
    latch, flop = case.capture, case.launch
    return [
        ("edge",    "clock clock (rise edge)",               TIME),
        ("latency", "clock network delay (ideal)",           TIME),
        ("given",   "time given to startpoint",              ("Delay", "Time")),
        ("data",    f"{arrow} latch0/{DATA_PIN} ({latch})",   PIN),
        ("output",  f"{arrow} latch0/{OUTPUT_PIN} ({latch})", DRIVER),
        ("capture", f"{arrow} ff2/{DATA_PIN} ({flop})",       PIN),
        ("arrival", "data arrival time",                     TIME),
    ]


def read_head(lines, wanted_heads):
    """Column spans, description start and first row index of a path
    report whose head lines must be exactly those wanted."""
    index = 0
    heads = {}
    while index < len(lines) and lines[index].split()[:1] != ["Cap"]:
        line = lines[index]
        index += 1
        if not line.strip():
            continue
        name, colon, value = line.partition(":")
        if not colon or name not in wanted_heads or name in heads:
            raise GateError(f"unparsed OpenSTA line '{line}'")
        heads[name] = value.strip()
    for name, value in wanted_heads.items():
        if heads.get(name) != value:
            raise GateError(f"OpenSTA path {name} is '{heads.get(name)}', not '{value}'")
    if index >= len(lines) or lines[index].split() != list(COLUMNS) + ["Description"]:
        raise GateError("OpenSTA path report has no column header")
    spans, description_start = header_columns(lines[index])
    if index + 1 >= len(lines) or set(lines[index + 1].strip()) != {"-"}:
        raise GateError("OpenSTA path report has no rule under its header")
    return spans, description_start, index + 2


def read_rows(lines, index, rows, spans, description_start):
    """Values by role of the data path rows, which must come in order, and
    the index of the line after them."""
    found = {}
    for role, description, needed in rows:
        if index >= len(lines):
            raise GateError(f"OpenSTA path report ends before '{description}'")
        line = lines[index]
        index += 1
        values, seen = row_values(line, spans, description_start)
        if seen != description:
            raise GateError(f"OpenSTA path row '{line.strip()}' where '{description}' "
                            f"is expected")
        for column in needed:
            if values[column] is None:
                raise GateError(f"OpenSTA path row '{line.strip()}' has no {column}")
        found[role] = values
    return found, index


SLACK_RE = re.compile(r"\S+\s+slack \((MET|VIOLATED)\)")

# Borrow block that OpenSTA prints under a path into an open latch
BORROW_TITLE = "Time Borrowing Information"
BORROW_ROWS  = ("clock pulse width", "library setup time", None,
                "max time borrow", "actual time borrow", None)


def read_borrow(lines, what):
    """Greatest and actual time borrowed in ns, from the block that must
    follow the slack line and end the report."""
    lines = [line.strip() for line in lines if line.strip()]
    if not lines or lines[0] != BORROW_TITLE:
        raise GateError(f"OpenSTA path into {what} has no time borrowing block")
    if len(lines) != len(BORROW_ROWS) + 2 or set(lines[1]) != {"-"}:
        raise GateError(f"OpenSTA time borrowing block of {what} is not the one expected")
    values = {}
    for line, label in zip(lines[2:], BORROW_ROWS):
        if label is None:
            if set(line) != {"-"}:
                raise GateError(f"unparsed OpenSTA line '{line}'")
            continue
        name, _, value = line.rpartition(" ")
        if name.strip() != label or not NUMBER_RE.fullmatch(value):
            raise GateError(f"unparsed OpenSTA line '{line}'")
        values[label] = Decimal(value)
    return values["max time borrow"], values["actual time borrow"]


def required_side(lines, index, latch=None, arrival=None):
    """Checks the lines after the data path, read up to the slack line. A
    path into a latch must go on with the borrow block, whose actual borrow
    is the whole arrival in ns, because GATE opens at the launch edge."""
    rest = [line.strip() for line in lines[index:] if line.strip()]
    slack = [position for position, line in enumerate(rest) if SLACK_RE.fullmatch(line)]
    if len(slack) != 1:
        raise GateError("OpenSTA path report has no slack line")
    after = rest[slack[0] + 1:]
    if latch is None:
        if after:
            raise GateError(f"unparsed OpenSTA line '{after[0]}'")
        return
    greatest, borrowed = read_borrow(after, latch)
    if not close(borrowed, arrival, REPORT_TOLERANCE):
        raise GateError(f"OpenSTA borrows {borrowed} ns at {latch}, not the arrival "
                        f"{arrival} ns, so GATE is not open when D arrives")
    if not 0 < borrowed <= greatest:
        raise GateError(f"OpenSTA borrows {borrowed} ns at {latch} against at most "
                        f"{greatest} ns")


def parse_path(text, case, edge):
    lines = text.splitlines()
    if any(line.strip() == NO_PATHS for line in lines):
        raise GateError(f"OpenSTA found no path for {case.label()} {edge}")
    start = f"ff1 {FLOP_LINE}"
    if case.asynchronous():
        start = f"{case.pin.lower()} {PORT_LINE}"
    end = f"latch0 {LATCH_LINE}" if case.kind == "latch" else f"ff2 {FLOP_LINE}"
    wanted_heads = {
        "Startpoint": start,
        "Endpoint":   end,
        "Path Group": "clock",
        "Path Type":  "max",
    }
    spans, description_start, index = read_head(lines, wanted_heads)
    found, index = read_rows(lines, index, path_rows(case, edge), spans, description_start)

    # The launching edge, at the clock pin, the clock port or the input port
    zero = [("edge", "clock edge"), ("latency", "clock latency")]
    if case.asynchronous():
        zero.append(("external", "input delay"))
    for role, what in zero:
        if found[role]["Time"] != 0:
            raise GateError(f"OpenSTA {what} at {found[role]['Time']} ns, not at zero")
    clocked = ("flop", "data_fanout", "scan", "latch")
    source = found["clock_pin" if case.kind in clocked else "source"]
    what = f"{case.pin} port" if case.asynchronous() else "clock"
    if source["Time"] != 0:
        raise GateError(f"OpenSTA {what} source at {source['Time']} ns, not at zero")
    if not close(source["Slew"], case.slew, REPORT_TOLERANCE):
        raise GateError(f"OpenSTA {what} slew {source['Slew']} ns, not {case.slew} ns")

    clock_ps = None
    if case.kind == "clock_fanout":
        tree, pin = found["tree"], found["clock_pin"]
        if not close(pin["Time"], tree["Time"], REPORT_TOLERANCE) \
                or not close(pin["Slew"], tree["Slew"], REPORT_TOLERANCE):
            raise GateError("OpenSTA clock at the launch flop differs from the buffer output")
        if tree["Time"] <= 0:
            raise GateError("OpenSTA clock arrival at the clock pins is not positive")
        clock_ps = pin["Time"] * PS_PER_NS

    output_ps = None
    if case.asynchronous():
        output_ps = found["launch"]["Time"] * PS_PER_NS
        if not 0 < found["launch"]["Time"] < found["gate"]["Time"]:
            raise GateError("OpenSTA arrival at the launch output is not between zero and "
                            "the gate output")

    # No wire delay between the last driver and the capture pin
    if case.kind == "data_fanout":
        last = found["buffer"]
    elif case.asynchronous():
        last = found["gate"]
    else:
        last = found["launch"]
    capture, arrival = found["capture"], found["arrival"]
    if not close(capture["Time"], last["Time"], REPORT_TOLERANCE) \
            or not close(arrival["Time"], capture["Time"], REPORT_TOLERANCE):
        raise GateError("OpenSTA arrival at the capture flop differs from its driver")
    if not close(capture["Slew"], last["Slew"], REPORT_TOLERANCE):
        raise GateError("OpenSTA slew at the capture flop differs from its driver")
    if last["Time"] <= 0 or capture["Slew"] <= 0:
        raise GateError("OpenSTA arrival or slew is not positive")

    if case.kind == "latch":
        required_side(lines, index, case.capture, arrival["Time"])
    else:
        required_side(lines, index)

    caps = {"stage": found["launch"]["Cap"]}
    if case.kind == "data_fanout":
        caps["fanout"] = found["buffer"]["Cap"]
    if case.kind == "clock_fanout":
        caps["tree"] = found["tree"]["Cap"]
    if case.asynchronous():
        caps["gated"] = found["gate"]["Cap"]
    return PathReport(arrival["Time"] * PS_PER_NS, capture["Slew"] * PS_PER_NS, caps,
                      clock_ps, output_ps)


def parse_through(text, case, edge, into):
    """Arrival at the latch's Q in ps and the load of its row, from the
    path that starts with the time given to the open latch. into is the
    report of the path into the latch's D pin, whose arrival and slew the
    given time and the D row must repeat."""
    lines = text.splitlines()
    if any(line.strip() == NO_PATHS for line in lines):
        raise GateError(f"OpenSTA found no path through the latch for {case.label()} {edge}")
    wanted_heads = {
        "Startpoint": f"latch0 {LATCH_LINE}",
        "Endpoint":   f"ff2 {FLOP_LINE}",
        "Path Group": "clock",
        "Path Type":  "max",
    }
    spans, description_start, index = read_head(lines, wanted_heads)
    found, index = read_rows(lines, index, through_rows(case, edge), spans, description_start)

    for role, what in (("edge", "clock edge"), ("latency", "clock latency")):
        if found[role]["Time"] != 0:
            raise GateError(f"OpenSTA {what} at {found[role]['Time']} ns, not at zero")
    arrival = into.arrival_ps / PS_PER_NS
    given, data = found["given"], found["data"]
    if not close(given["Time"], arrival, REPORT_TOLERANCE) \
            or not close(given["Delay"], arrival, REPORT_TOLERANCE) \
            or not close(data["Time"], arrival, REPORT_TOLERANCE):
        raise GateError(f"OpenSTA gives {given['Time']} ns to the latch, not the arrival "
                        f"{arrival} ns at its D pin")
    if not close(data["Slew"], into.slew_ps / PS_PER_NS, REPORT_TOLERANCE):
        raise GateError("OpenSTA slew at the latch's D pin differs between its two reports")

    output, capture = found["output"], found["capture"]
    if not close(capture["Time"], output["Time"], REPORT_TOLERANCE) \
            or not close(found["arrival"]["Time"], capture["Time"], REPORT_TOLERANCE) \
            or not close(capture["Slew"], output["Slew"], REPORT_TOLERANCE):
        raise GateError("OpenSTA arrival at the flop after the latch differs from the latch's Q")
    if output["Time"] <= data["Time"]:
        raise GateError("OpenSTA arrival at the latch's Q is not after its D pin")

    required_side(lines, index)
    return output["Time"] * PS_PER_NS, output["Cap"]


def capacitance_range(text, what):
    low, dash, high = text.partition("-")
    low = number(low, what)
    high = number(high, what) if dash else low
    if not 0 <= low <= high:
        raise GateError(f"{what} '{text}' is not a range")
    return low, high


def net_pins(case, net):
    """Driver pin and load pins of a net as report_net names them."""
    launch, capture, buffer = case.launch, case.capture, case.buffer
    launch_q = f"ff1/{case.output} output ({launch})"
    if net == "stage" and case.kind == "data_fanout":
        return launch_q, [f"buf0/{BUFFER_INPUT} input ({buffer})"]
    if net == "stage" and case.asynchronous():
        return launch_q, [f"gate0/{BUFFER_INPUT} input ({buffer})"]
    if net == "stage":
        return launch_q, [f"{case.capture_instance()}/{case.capture_pin()} input ({capture})"]
    if net == "latched":
        return (f"latch0/{OUTPUT_PIN} output ({capture})",
                [f"ff2/{DATA_PIN} input ({launch})"])
    if net == "gated":
        return (f"gate0/{ports_of(buffer)[0]} output ({buffer})",
                [f"ff2/{DATA_PIN} input ({capture})"])
    driver = f"buf0/{ports_of(buffer)[0]} output ({buffer})"
    if net == "fanout":
        return driver, [f"ff{index}/{DATA_PIN} input ({capture})"
                        for index in range(2, FANOUT + 2)]
    return driver, [f"ff1/{CLOCK_PIN} input ({launch})"] + \
        [f"ff{index}/{CLOCK_PIN} input ({capture})" for index in range(2, FANOUT + 1)]


def parse_net(text, case, net):
    """Least and greatest total capacitance of a net in pF."""
    values = {}
    lists = {"Driver pins": [], "Load pins": []}
    current = None
    named = False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            current = None
            continue
        if stripped == f"Net {net}" and not named:
            named = True
            continue
        if stripped in lists:
            current = stripped
            continue
        if current:
            lists[current].append(stripped)
            continue
        name, colon, value = stripped.partition(": ")
        if not colon or name in values:
            raise GateError(f"unparsed OpenSTA line '{line}'")
        values[name] = value.strip()

    if not named:
        raise GateError(f"OpenSTA net report is not for net {net}")
    for name in ("Pin capacitance", "Wire capacitance", "Total capacitance",
                 "Number of drivers", "Number of loads"):
        if name not in values:
            raise GateError(f"OpenSTA net report has no {name}")
    wire_load = case.load if net == "stage" else Decimal(0)
    wire = number(values["Wire capacitance"], "wire capacitance")
    if not close(wire, wire_load, WIRE_TOLERANCE):
        raise GateError(f"OpenSTA wire capacitance {wire} pF on {net}, not {wire_load} pF")

    driver, loads = net_pins(case, net)
    if values["Number of drivers"] != "1" or values["Number of loads"] != str(len(loads)):
        raise GateError(f"net {net} does not have one driver and {len(loads)} loads")
    if lists["Driver pins"] != [driver]:
        raise GateError(f"net {net} driven by {lists['Driver pins']}")
    seen = sorted(lists["Load pins"])
    if len(seen) != len(loads) or \
            not all(line.startswith(load + " ") for line, load in zip(seen, sorted(loads))):
        raise GateError(f"net {net} loads {lists['Load pins']}")
    pin_low, _ = capacitance_range(values["Pin capacitance"], "pin capacitance")
    if pin_low <= 0:
        raise GateError(f"OpenSTA sees no pin capacitance on net {net}")
    return capacitance_range(values["Total capacitance"], "total capacitance")


def parse_sta(text, cases):
    """Path reports by (case index, edge). The load each driver row used
    must be the capacitance of the net it drives."""
    sections = split_sections(text, cases)
    results = {}
    for index, case in enumerate(cases):
        ranges = {net: parse_net(sections[("net", index, net)], case, net)
                  for net in NETS[case.kind]}
        for edge in case.edges():
            path = parse_path(sections[("path", index, edge)], case, edge)
            if case.kind == "latch":
                path.latched_ps, path.caps["latched"] = parse_through(
                    sections[("through", index, edge)], case, edge, path)
            for net, cap in path.caps.items():
                low, high = ranges[net]
                if not low - REPORT_TOLERANCE <= cap <= high + REPORT_TOLERANCE:
                    raise GateError(f"OpenSTA looked up {cap} pF on {net} for "
                                    f"{case.label()} {edge}, the net holds {low} to "
                                    f"{high} pF")
            results[(index, edge)] = path
        if case.kind == "clock_fanout" and \
                results[(index, "rise")].clock_ps != results[(index, "fall")].clock_ps:
            raise GateError(f"OpenSTA clock arrival of {case.label()} differs between "
                            f"its two reports")
    return results


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
MEASURES = {
    "flop": ("t_clock", "t_stage", "t_low", "t_high",
             "stage_start", "stage_end", "ff2_start", "ff2_end"),
    "data_fanout": ("t_clock", "t_stage", "t_fanout", "t_low", "t_high",
                    "stage_start", "stage_end", "fanout_start", "fanout_end",
                    "ff2_start", "ff2_end"),
    "clock_fanout": ("t_clock", "t_tree", "t_stage", "t_low", "t_high",
                     "tree_start", "tree_end", "stage_start", "stage_end",
                     "ff2_start", "ff2_end"),
}
MEASURES["scan"] = MEASURES["flop"]
MEASURES["latch"] = ("t_clock", "t_stage", "t_latched", "stage_start", "stage_end",
                     "latched_start", "latched_end", "ff2_start", "ff2_end")
MEASURES.update({kind: ("t_source", "t_stage", "t_gated", "stage_start", "stage_end",
                        "gated_start", "gated_end") for kind in ASYNC})

# Node whose crossing ends the timed path
END_MEASURE = {"flop": "t_stage", "data_fanout": "t_fanout", "clock_fanout": "t_stage",
               "scan": "t_stage"}
END_MEASURE.update({kind: "t_gated" for kind in ASYNC})

MEAS_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
TROUBLE_RE = re.compile(r"\berror\b|\bfailed\b|timestep too small|"
                        r"simulation interrupted|aborted|doAnalyses", re.IGNORECASE)


def parse_measures(text, names=MEASURES["flop"]):
    """Measure results by name. Every measure must be reported once, and a
    failed measure or an ngspice error fails the run."""
    found = {}
    for line in text.splitlines():
        if TROUBLE_RE.search(line):
            raise GateError(f"ngspice reported: {line.strip()}")
        match = MEAS_RE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise GateError(f"measure {name} reported twice")
        found[name] = number(match.group(2), f"measure {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise GateError(f"no result for measure {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def ramp_of(slew_ns):
    return slew_ns / SLEW_SPAN


def stop_time(stop_ns, step_ns=STEP_NS):
    # A stop time on a whole multiple of the maximum step can end in
    # 'timestep too small' (ngspice 45), so it is placed half a step past one.
    return (math.ceil(stop_ns / step_ns - 1e-9) + 0.5) * step_ns


def old_level(edge):
    return 0.0 if edge == "rise" else VDD


def new_level(edge):
    return VDD if edge == "rise" else 0.0


class Bench:
    """Source points in ns. Only the test rise has the case's slew. The
    preparatory rises load the old level into every flop, so the capture
    flops hold it through the test edge."""

    def __init__(self, clock_slew_ns, edge):
        fast = ramp_of(FAST_SLEW_NS)
        ramp = ramp_of(clock_slew_ns)
        period = 2 * fast + HIGH_NS + LOW_NS
        rises = [START_NS + count * period for count in range(PREP_EDGES)]
        last_fall = rises[-1] + 2 * fast + HIGH_NS
        data_start = last_fall + DATA_LEAD_NS
        data_end = data_start + ramp_of(DATA_SLEW_NS)
        test_start = data_end + SETTLE_NS

        self.clock = [(0.0, 0.0)]
        for start in rises:
            self.clock += [(start, 0.0), (start + fast, VDD),
                           (start + fast + HIGH_NS, VDD), (start + 2 * fast + HIGH_NS, 0.0)]
        self.clock += [(test_start, 0.0), (test_start + ramp, VDD)]
        self.test_rise = PREP_EDGES + 1
        self.test_start = test_start
        self.test_edge = test_start + ramp / 2

        self.data = [(0.0, old_level(edge)), (data_start, old_level(edge)),
                     (data_end, new_level(edge))]

        self.end = test_start + ramp + AFTER_NS
        self.stop = stop_time(self.end)


class AsyncBench:
    """Source points in ns for an asynchronous path. One fast clock rise
    loads the level that the pin will change, the clock then stays low, and
    only the pin's fall has the case's slew."""

    def __init__(self, slew_ns, pin, output):
        fast = ramp_of(FAST_SLEW_NS)
        ramp = ramp_of(slew_ns)
        fall_end = START_NS + 2 * fast + HIGH_NS
        test_start = fall_end + SETTLE_NS

        self.clock = [(0.0, 0.0), (START_NS, 0.0), (START_NS + fast, VDD),
                      (START_NS + fast + HIGH_NS, VDD), (fall_end, 0.0)]
        stored = VDD - level_after(pin, OUTPUT_PIN)
        self.data = [(0.0, stored)]
        self.source = [(0.0, VDD), (test_start, VDD), (test_start + ramp, 0.0)]
        self.test_start = test_start
        self.test_edge = test_start + ramp / 2

        self.end = test_start + ramp + AFTER_NS
        self.stop = stop_time(self.end)


def bench_of(case, edge):
    if case.asynchronous():
        return AsyncBench(float(case.slew), case.pin, case.output)
    return Bench(float(case.slew), edge)


def pwl(points):
    return " ".join(f"{time:.6f}n {value:g}" for time, value in points)


def ns(value):
    return f"{value:.6f}n"


def connections(case):
    """(instance, cell, pin to node) of every cell on the bench, as
    timed_path.tcl builds the same path for OpenSTA. Inputs not named are
    tied, and an output left out is open."""
    def flop(name, cell, clock, data, output, **named):
        ports = FLOPS[cell]
        pins = {pin: "vdd" for pin in TIE_HIGH if pin in ports}
        pins.update({pin: "0" for pin in TIE_LOW if pin in ports})
        pins.update({CLOCK_PIN: clock, DATA_PIN: data}, **named)
        if output:
            pins[OUTPUT_PIN] = output
        return (name, cell, pins)

    def gate(name, cell, source, drain):
        return (name, cell, {BUFFER_INPUT: source, ports_of(cell)[0]: drain})

    launch, capture, buffer = case.launch, case.capture, case.buffer
    if case.kind == "flop":
        return [flop("ff1", launch, "clk", "data", "stage"),
                flop("ff2", capture, "clk", "stage", "ff2_q")]
    if case.kind == "scan":
        return [flop("ff1", launch, "clk", "0", "stage", SCD="data", SCE="vdd"),
                flop("ff2", capture, "clk", "0", "ff2_q", SCD="stage", SCE="vdd")]
    if case.kind == "latch":
        return [flop("ff1", launch, "clk", "data", "stage"),
                ("latch0", capture, {GATE_PIN: "clk", DATA_PIN: "stage",
                                     OUTPUT_PIN: "latched"}),
                flop("ff2", launch, "clk", "latched", "ff2_q")]
    if case.asynchronous():
        named = {case.pin: "async_pin", case.output: "stage"}
        return [flop("ff1", launch, "clk", "data", None, **named),
                gate("gate0", buffer, "stage", "gated"),
                flop("ff2", capture, "clk", "gated", None)]
    if case.kind == "data_fanout":
        return [flop("ff1", launch, "clk", "data", "stage"),
                gate("buf0", buffer, "stage", "fanout"),
                flop("ff2", capture, "clk", "fanout", "ff2_q")] + \
            [flop(f"ff{index}", capture, "clk", "fanout", None)
             for index in range(3, FANOUT + 2)]
    return [gate("buf0", buffer, "clk", "tree"),
            flop("ff1", launch, "tree", "data", "stage"),
            flop("ff2", capture, "tree", "stage", "ff2_q")] + \
        [flop(f"ff{index}", capture, "tree", "data", None) for index in range(3, FANOUT + 1)]


def ports_of(cell):
    return FLOPS.get(cell) or LATCHES.get(cell) or GATES[cell]


def instance_line(name, cell, pins):
    """Nodes in the kit's port order. Only an output may be left open, and
    an open output gets a node of its own."""
    nodes = []
    for port in ports_of(cell):
        if port in pins:
            nodes.append(pins[port])
        elif port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port in INPUTS:
            raise GateError(f"input {port} of {name} ({cell}) is not connected")
        else:
            nodes.append(f"{name}_{port.lower()}")
    unknown = set(pins) - set(ports_of(cell))
    if unknown:
        raise GateError(f"{cell} has no port {', '.join(sorted(unknown))}")
    return f"x{name} {' '.join(nodes)} {cell}"


def deck(template, pdk_root, case, edge):
    bench = bench_of(case, edge)
    load_ff = float(case.load) * 1e3
    wire = f"cwire stage 0 {load_ff:g}f" if case.load > 0 else "* none"
    instances = "\n".join(instance_line(*item) for item in connections(case))
    fields = {
        "launch": case.launch,
        "capture": case.capture,
        "buffer": case.buffer,
        "models": MODELS,
        "netlist": str(Path(pdk_root) / NETLIST),
        "temp": TEMP,
        "vdd": f"{VDD:g}",
        "half": f"{VDD / 2:g}",
        "low": f"{VDD * LOW_SHARE:g}",
        "high": f"{VDD * HIGH_SHARE:g}",
        "clock": pwl(bench.clock),
        "data": pwl(bench.data),
        "instances": instances,
        "wire": wire,
        "step": ns(STEP_NS),
        "stop": ns(bench.stop),
        "test_start": ns(bench.test_start),
        "end": ns(bench.end),
        "cross": case.capture_edge(edge),
    }
    if case.asynchronous():
        fields.update(pin=case.pin, output=case.output, source=pwl(bench.source),
                      stage_cross=case.launch_edge())
    else:
        fields.update(test_rise=bench.test_rise)
    try:
        text = template.format(**fields)
    except (KeyError, IndexError, ValueError) as error:
        raise GateError(f"deck template placeholder not filled: {error}")
    return text, bench


def settled(value, rail):
    return abs(float(value) - rail) < SETTLED_SHARE * VDD


def check_rails(found, rails):
    """Each measured node of (name, rail) must sit near its rail."""
    for name, rail in rails:
        if not settled(found[name], rail):
            raise GateError(f"{name} is {float(found[name]):.4f} V, not near {rail:g} V")


def check_test_clock(found, bench):
    clock_ns = float(found["t_clock"]) * 1e9
    if abs(clock_ns - bench.test_edge) * 1e3 > PLAN_LIMIT_PS:
        raise GateError(f"test clock edge at {clock_ns:.6f} ns, planned "
                        f"{bench.test_edge:.6f} ns")


def spice_result(found, bench, edge, kind="flop"):
    """Arrival and slew at ff2's D in ps, and on a clock fanout the clock
    arrival at the clock pins in ps, from one run's measures. A bench that
    did not behave as planned raises."""
    check_test_clock(found, bench)
    rails = [("stage_start", old_level(edge)), ("stage_end", new_level(edge)),
             ("ff2_start", old_level(edge)), ("ff2_end", old_level(edge))]
    if kind == "data_fanout":
        rails += [("fanout_start", old_level(edge)), ("fanout_end", new_level(edge))]
    if kind == "clock_fanout":
        rails += [("tree_start", 0.0), ("tree_end", VDD)]
    check_rails(found, rails)

    to_ps = PS_PER_NS * Decimal("1e9")
    arrival = (found[END_MEASURE[kind]] - found["t_clock"]) * to_ps
    if edge == "rise":
        slew = found["t_high"] - found["t_low"]
    else:
        slew = found["t_low"] - found["t_high"]
    slew *= to_ps
    if arrival <= 0 or slew <= 0:
        raise GateError("arrival or slew at the capture flop is not positive")
    if kind != "clock_fanout":
        return arrival, slew, None

    clock = (found["t_tree"] - found["t_clock"]) * to_ps
    if not 0 < clock < arrival:
        raise GateError(f"clock arrival {clock:.3f} ps at the clock pins is not between "
                        f"zero and the data arrival")
    return arrival, slew, clock


def async_result(found, bench, case):
    """Arrival at ff2's D and at the launch output in ps, both from the
    pin's own 50 % crossing, from one run's measures."""
    source_ns = float(found["t_source"]) * 1e9
    if abs(source_ns - bench.test_edge) * 1e3 > PLAN_LIMIT_PS:
        raise GateError(f"{case.pin} edge at {source_ns:.6f} ns, planned "
                        f"{bench.test_edge:.6f} ns")
    launched, captured = case.launch_edge(), case.capture_edge(ASSERT)
    rails = [("stage_start", old_level(launched)), ("stage_end", new_level(launched)),
             ("gated_start", old_level(captured)), ("gated_end", new_level(captured))]
    check_rails(found, rails)

    to_ps = PS_PER_NS * Decimal("1e9")
    output = (found["t_stage"] - found["t_source"]) * to_ps
    arrival = (found["t_gated"] - found["t_source"]) * to_ps
    if not 0 < output < arrival:
        raise GateError(f"arrival {output:.3f} ps at {case.output} is not between zero and "
                        f"the arrival at the capture flop")
    return arrival, output


def latch_result(found, bench, edge):
    """Arrival at the latch's D and at its Q in ps, from one run's
    measures. D must change after GATE has reached VDD, so that the latch
    is open and D alone moves Q."""
    check_test_clock(found, bench)
    rails = [("stage_start", old_level(edge)), ("stage_end", new_level(edge)),
             ("latched_start", old_level(edge)), ("latched_end", new_level(edge)),
             ("ff2_start", old_level(edge)), ("ff2_end", old_level(edge))]
    check_rails(found, rails)

    open_ns = bench.clock[-1][0]
    stage_ns = float(found["t_stage"]) * 1e9
    if stage_ns <= open_ns:
        raise GateError(f"D crosses at {stage_ns:.6f} ns, before GATE reaches VDD at "
                        f"{open_ns:.6f} ns")

    to_ps = PS_PER_NS * Decimal("1e9")
    arrival = (found["t_stage"] - found["t_clock"]) * to_ps
    latched = (found["t_latched"] - found["t_clock"]) * to_ps
    if not 0 < arrival < latched:
        raise GateError(f"arrival {latched:.3f} ps at the latch's Q is not after the arrival "
                        f"{arrival:.3f} ps at its D")
    return arrival, latched


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------
class Figure:
    """One compared number. A figure with a problem, or without either
    value, fails."""

    def __init__(self, name, sta=None, spice=None, problem=None):
        self.name = name
        self.sta = sta
        self.spice = spice
        self.problem = problem


class Verdict:
    def __init__(self, passed, percent=None, problem=None):
        self.passed = passed
        self.percent = percent
        self.problem = problem


def judge(figure):
    if figure.problem:
        return Verdict(False, problem=figure.problem)
    if figure.sta is None or figure.spice is None:
        return Verdict(False, problem="value missing")
    if figure.spice <= 0:
        return Verdict(False, problem="ngspice value is not positive")
    error = figure.sta - figure.spice
    return Verdict(abs(error) <= BOUND * figure.spice, error / figure.spice * 100)


def worst(judged):
    """Figure and verdict of greatest error magnitude, None if no figure has
    a value."""
    valued = [(figure, verdict) for figure, verdict in judged if verdict.percent is not None]
    if not valued:
        return None
    return max(valued, key=lambda pair: abs(pair[1].percent))


def shown(value, places=3, sign=False):
    if value is None:
        return "-"
    return f"{value:+.{places}f}" if sign else f"{value:.{places}f}"


# The slew at the capture pin is a listed miss (design review, row 15): the real D
# pin slows the edge less than its charge-over-swing capacitance does, which
# a single Liberty capacitance cannot model. An over-bound slew is printed as
# MISS and does not fail the gate; a slew without a value still fails.
LISTED_MISSES = ("slew_",)


def listed_miss(figure, verdict):
    return (not verdict.passed and verdict.problem is None
            and figure.name.startswith(LISTED_MISSES))


def status(figure, verdict):
    if verdict.passed:
        return "PASS"
    return "MISS" if listed_miss(figure, verdict) else "FAIL"


def result_line(figure, verdict):
    line = (f"{status(figure, verdict)} {figure.name} {shown(figure.sta)} "
            f"{shown(figure.spice)} {shown(verdict.percent, 2, True)} {float(BOUND) * 100:g}%")
    if verdict.problem:
        line += f" ({verdict.problem})"
    return line


def worst_line(quantity, judged):
    mine = [(figure, verdict) for figure, verdict in judged
            if figure.name.startswith(quantity + "_")]
    found = worst(mine)
    if found is None:
        line = f"worst {quantity} - %"
    else:
        figure, verdict = found
        line = f"worst {quantity} {shown(verdict.percent, 2, True)} % {figure.name}"
    missing = sum(1 for _, verdict in mine if verdict.percent is None)
    if missing:
        line += f" ({missing} of {len(mine)} figures without a value)"
    return line


def report(figures, out=None):
    out = out or sys.stdout
    judged = [(figure, judge(figure)) for figure in figures]
    for figure, verdict in judged:
        print(result_line(figure, verdict), file=out)
    for quantity in QUANTITIES:
        print(worst_line(quantity, judged), file=out)
    passed = sum(1 for _, verdict in judged if verdict.passed)
    missed = sum(1 for figure, verdict in judged if listed_miss(figure, verdict))
    failed = len(judged) - passed - missed
    if not judged:
        failed = 1
    if missed:
        print(f"{missed} listed misses (slew at the capture pin, design review row 15)", file=out)
    print(f"{passed} passed, {failed} failed", file=out)
    return passed, failed


def later_clock(runs):
    """Greatest clock arrival of a clock fanout's runs, or the first failure
    text. The data level on the flops moves the clock pins' charge a little,
    so the runs differ slightly and the late analysis takes the later."""
    for run in runs:
        if isinstance(run, str):
            return run
    return max(run[2] for run in runs)


def figures_of(cases, sta_values, sta_problem, spice_runs):
    """spice_runs maps (case index, edge) to (arrival, slew, clock), or on
    an asynchronous path (arrival, launch output arrival), or on a latch
    path (arrival at D, arrival at Q), or a failure text. Flop and scan
    paths compare arrival and slew at the capture pin, fanout paths their
    arrivals only, asynchronous paths the arrivals at the launch output and
    at the capture pin, and latch paths the arrivals at the latch's D and
    Q."""
    def compared(name, spice_value, index, edge, attribute):
        figure = Figure(name)
        if isinstance(spice_value, str):
            figure.problem = f"ngspice: {spice_value}"
        else:
            figure.spice = spice_value
        if sta_problem:
            figure.problem = figure.problem or f"OpenSTA: {sta_problem}"
        else:
            figure.sta = getattr(sta_values[(index, edge)], attribute)
        return figure

    figures = []
    for index, case in enumerate(cases):
        if case.asynchronous():
            spice = spice_runs[(index, ASSERT)]
            for position, pin, edge, attribute in (
                    (1, case.output, case.launch_edge(), "output_ps"),
                    (0, DATA_PIN, case.capture_edge(ASSERT), "arrival_ps")):
                value = spice if isinstance(spice, str) else spice[position]
                figures.append(compared(f"arrival_{edge}/{case.label(pin)}", value,
                                        index, ASSERT, attribute))
            continue
        if case.kind == "latch":
            for edge in EDGES:
                spice = spice_runs[(index, edge)]
                for position, pin, attribute in ((0, DATA_PIN, "arrival_ps"),
                                                 (1, OUTPUT_PIN, "latched_ps")):
                    value = spice if isinstance(spice, str) else spice[position]
                    figures.append(compared(f"arrival_{edge}/{case.label(pin)}", value,
                                            index, edge, attribute))
            continue
        quantities = QUANTITIES if case.kind in ("flop", "scan") else ("arrival",)
        pin = None
        if case.kind == "clock_fanout":
            clock = later_clock([spice_runs[(index, edge)] for edge in EDGES])
            figures.append(compared(f"arrival_rise/{case.label(CLOCK_PIN)}", clock,
                                    index, "rise", "clock_ps"))
            pin = OUTPUT_PIN
        for edge in EDGES:
            spice = spice_runs[(index, edge)]
            for position, quantity in enumerate(quantities):
                value = spice if isinstance(spice, str) else spice[position]
                figures.append(compared(f"{quantity}_{edge}/{case.label(pin)}", value,
                                        index, edge, f"{quantity}_ps"))
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_sta(sta, liberty, cases, work, buffer_liberty=None):
    extra = {}
    if buffer_liberty:
        extra = {"STA_BUFFER_LIBERTY": str(buffer_liberty)}
    env = sta_environment(liberty, cases[0].launch, CLOCK_PIN,
                          [case.point() for case in cases],
                          STA_PATHS=" ".join(case.sta_path() for case in cases),
                          STA_DATA_PIN=DATA_PIN, STA_OUTPUT_PIN=OUTPUT_PIN,
                          STA_SCAN_DATA_PIN=SCAN_DATA_PIN,
                          STA_SCAN_ENABLE_PIN=SCAN_ENABLE_PIN, STA_GATE_PIN=GATE_PIN,
                          STA_TIE_HIGH=" ".join(TIE_HIGH), STA_TIE_LOW=" ".join(TIE_LOW),
                          **extra)
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                              cwd=work, env=env, capture_output=True, text=True,
                              timeout=STA_TIME_LIMIT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise GateError(f"timed out after {STA_TIME_LIMIT} s")
    except OSError as error:
        raise GateError(f"did not start: {error.strerror}")
    (work / "sta.out").write_text(done.stdout)
    (work / "sta.err").write_text(done.stderr)
    if done.returncode != 0:
        raise GateError(f"exit status {done.returncode}{last_line(done.stderr)}")
    return parse_sta(done.stdout, cases)


def copy_spiceinit(spiceinit, work):
    """The kit's spiceinit in the run folder, asking for one thread, because
    ngspice sets its own OpenMP thread count when it loads a circuit"""
    shutil.copyfile(spiceinit, work / ".spiceinit")
    with open(work / ".spiceinit", "a") as handle:
        handle.write(ONE_THREAD)


def run_spice(ngspice, pdk_root, template, case, edge, work, tag):
    text, bench = deck(template, pdk_root, case, edge)
    deck_path = work / f"{tag}.sp"
    deck_path.write_text(text)
    # The machine's own PDK setting breaks the kit's spiceinit, and .meas
    # prints five digits unless told otherwise.
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root),
               OMP_NUM_THREADS="1", NGSPICE_MEAS_PRECISION="12")
    try:
        done = subprocess.run([ngspice, "-b", deck_path.name], cwd=work, env=env,
                              capture_output=True, text=True, timeout=SPICE_TIME_LIMIT,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise GateError(f"{tag} timed out after {SPICE_TIME_LIMIT} s")
    except OSError as error:
        raise GateError(f"{tag} did not start: {error.strerror}")
    log = done.stdout + done.stderr
    (work / f"{tag}.log").write_text(log)
    if done.returncode != 0:
        raise GateError(f"{tag} exit status {done.returncode}{last_line(done.stderr)}")
    try:
        found = parse_measures(log, MEASURES[case.kind])
        if case.asynchronous():
            return async_result(found, bench, case)
        if case.kind == "latch":
            return latch_result(found, bench, edge)
        return spice_result(found, bench, edge, case.kind)
    except GateError as error:
        raise GateError(f"{tag}: {error}")


# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------
def check_subcircuit(netlist_text, cell):
    """The benches connect each cell by position, so its port order must be
    the one they were written for."""
    ports = ports_of(cell)
    wanted = [cell.lower()] + [port.lower() for port in ports]
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", cell.lower()]:
            if words[1:] != wanted:
                raise GateError(f"{cell} ports in the kit netlist are "
                                f"'{' '.join(line.split()[2:])}', not '{' '.join(ports)}'")
            return
    raise GateError(f"no subcircuit {cell} in the kit netlist")


def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Times flip-flop and latch paths in OpenSTA with a library under test "
                    "and compares them with ngspice of the same paths.")
    parser.add_argument("--liberty", required=True, help="library under test")
    parser.add_argument("--work", required=True, help="folder for decks and logs")
    parser.add_argument("--jobs", type=positive_count, default=os.cpu_count() or 1,
                        help="ngspice runs at a time")
    parser.add_argument("--cases", default=CASES)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--ngspice", default="ngspice")
    return parser.parse_args(argv)


class Setup:
    def __init__(self, cases, liberty, sta, ngspice, pdk_root, templates, work,
                 buffer_liberty):
        self.cases = cases
        self.liberty = liberty
        self.sta = sta
        self.ngspice = ngspice
        self.pdk_root = pdk_root
        self.templates = templates
        self.work = work
        self.buffer_liberty = buffer_liberty


def prepare(options):
    cases = parse_cases(read_text(options.cases, "cases"), str(options.cases))
    kinds = sorted({case.kind for case in cases}, key=KINDS.index)
    cells = sorted({cell for case in cases for cell in case.cells()})
    buffers = sorted({case.buffer for case in cases if case.buffer != NO_BUFFER})

    liberty = readable_library(options.liberty)
    sta = shutil.which(options.sta)
    if sta is None:
        raise GateError(f"{options.sta} is not on PATH")
    ngspice = shutil.which(options.ngspice)
    if ngspice is None:
        raise GateError(f"{options.ngspice} is not on PATH")
    if not SCRIPT.is_file():
        raise GateError(f"OpenSTA script {SCRIPT.name} is missing")
    templates = {kind: read_text(TEMPLATES[kind], "deck template") for kind in kinds}

    if not options.pdk_root:
        raise GateError("PDK_ROOT is not set")
    pdk_root = Path(options.pdk_root)
    spiceinit = pdk_root / SPICEINIT
    if not spiceinit.is_file():
        raise GateError(f"kit spiceinit not found under PDK_ROOT ({SPICEINIT})")
    netlist = read_text(pdk_root / NETLIST, "kit netlist")
    for cell in cells:
        check_subcircuit(netlist, cell)
    kit_text = read_text(pdk_root / KIT_LIBERTY, "kit Liberty") if buffers else None

    # The gate cells' extract of the kit's Liberty is a run-time copy, so it
    # is written outside the project and removed after the run
    work = Path(options.work).resolve()
    buffer_liberty = None
    try:
        work.mkdir(parents=True, exist_ok=True)
        copy_spiceinit(spiceinit, work)
        if buffers:
            buffer_liberty = Path(tempfile.mkdtemp(prefix="slipcq_kit_")) / "kit_buffers.lib"
            buffer_liberty.write_text(cell_library(kit_text, buffers))
    except OSError as error:
        raise GateError(f"cannot prepare work folder {options.work}: {error.strerror}")
    return Setup(cases, liberty, sta, ngspice, pdk_root, templates, work, buffer_liberty)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def gate(options, out=None):
    setup = prepare(options)
    try:
        return timed(setup, options, out)
    finally:
        if setup.buffer_liberty:
            shutil.rmtree(setup.buffer_liberty.parent, ignore_errors=True)


def timed(setup, options, out):
    cases = setup.cases

    # Costliest benches first, so that the last runs to finish are short ones
    runs = [(index, edge) for index, case in enumerate(cases) for edge in case.edges()]
    runs.sort(key=lambda run: -len(connections(cases[run[0]]))
              * bench_of(cases[run[0]], run[1]).stop)

    sta_values, sta_problem = None, None
    try:
        sta_values = run_sta(setup.sta, setup.liberty, cases, setup.work, setup.buffer_liberty)
    except GateError as error:
        sta_problem = str(error)

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        spice_futures = {
            (index, edge): pool.submit(run_spice, setup.ngspice, setup.pdk_root,
                                       setup.templates[cases[index].kind], cases[index],
                                       edge, setup.work, f"path_{index + 1}_{edge}")
            for index, edge in runs
        }
        spice_runs = {}
        for key, future in spice_futures.items():
            try:
                spice_runs[key] = future.result()
            except GateError as error:
                spice_runs[key] = str(error)

    figures = figures_of(cases, sta_values, sta_problem, spice_runs)
    return report(figures, out)


def main(argv=None):
    return run_gate("timed_paths", gate, arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
