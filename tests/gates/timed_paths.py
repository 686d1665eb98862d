#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# timed_paths.py -- flop-to-flop path in OpenSTA against ngspice
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

from gate_common import (EDGES, NUMBER_RE, PS_PER_NS, GateError, data_lines, last_line,
                         number, positive_count, read_text, readable_library, row_fields,
                         run_gate, sta_environment)

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

CASES    = ROOT / "tests" / "cases" / "timed_paths.csv"
SCRIPT   = ROOT / "sta" / "timed_path.tcl"
TEMPLATE = HERE / "timed_path.sp"

# ----------------------------------------------------------------------------
# Cell and corner
# ----------------------------------------------------------------------------
CELL       = "sg13g2_dfrbp_1"
PORTS      = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
CLOCK_PIN  = "CLK"
DATA_PIN   = "D"
OUTPUT_PIN = "Q"
TIE_HIGH   = ("RESET_B",)

MODELS    = ".lib cornerMOSlv.lib mos_tt"
NETLIST   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
VDD       = 1.2      # V
TEMP      = 25       # C

# ----------------------------------------------------------------------------
# Bench timeline
# ----------------------------------------------------------------------------
SLEW_SPAN     = 0.6      # 20-80 % share of a straight ramp
LOW_SHARE     = 0.2      # of VDD, slew thresholds
HIGH_SHARE    = 0.8
DATA_SLEW_NS  = 0.1      # ns, launch flop D, off the timed path
START_NS      = 0.2      # ns, clock low ahead of the first rise
HIGH_NS       = 2.0      # ns, clock high between ramps
LOW_NS        = 4.0      # ns, clock low between ramps
DATA_LEAD_NS  = 1.0      # ns, clock fall end to launch data ramp start
AFTER_NS      = 3.0      # ns, observation after the test ramp ends
PREP_EDGES    = 2        # clock rises ahead of the test edge
SETTLED_SHARE = 0.05     # of VDD, distance from a rail that counts as settled
PLAN_LIMIT_PS = 0.05     # measured clock crossing against its plan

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
# Cases
# ----------------------------------------------------------------------------
CASE_COLUMNS = ("clock_slew_ns", "wire_load_pf")


class Case:
    def __init__(self, slew, load):
        self.slew = slew
        self.load = load

    def label(self):
        return f"{float(self.slew):g}ns/{float(self.load) * 1e3:g}fF"

    def point(self):
        return f"{self.slew},{self.load}"


def parse_cases(text, source="cases"):
    cases = []
    for index, line in enumerate(data_lines(text, CASE_COLUMNS, source), 2):
        where = f"{source}:{index}"
        fields = row_fields(line, CASE_COLUMNS, where)
        slew = number(fields[0], f"{where}: clock slew")
        load = number(fields[1], f"{where}: wire load")
        if slew <= 0:
            raise GateError(f"{where}: clock slew '{fields[0]}' is not positive")
        if load < 0:
            raise GateError(f"{where}: wire load '{fields[1]}' is negative")
        if any((case.slew, case.load) == (slew, load) for case in cases):
            raise GateError(f"{where}: case given twice")
        cases.append(Case(slew, load))
    if not cases:
        raise GateError(f"{source}: no case")
    return cases


# ----------------------------------------------------------------------------
# OpenSTA output
# ----------------------------------------------------------------------------
MARKER = "=== "
FLOP_LINE = "(rising edge-triggered flip-flop clocked by clock)"
COLUMNS = ("Cap", "Slew", "Delay", "Time")

# Reported values carry six decimals, so equal quantities may differ by one
# unit in the last digit.
REPORT_TOLERANCE = Decimal("2e-6")   # ns or pF
WIRE_TOLERANCE   = Decimal("1e-6")   # pF, OpenSTA keeps loads in single precision


class PathReport:
    def __init__(self, arrival_ps, slew_ps, cap_pf):
        self.arrival_ps = arrival_ps
        self.slew_ps = slew_ps
        self.cap_pf = cap_pf


def split_sections(text, cases):
    """Report text by ('path', case index, edge) and ('net', case index). The
    markers must come in the order the script writes them."""
    expected = []
    for index, case in enumerate(cases):
        for edge in EDGES:
            expected.append((("path", index, edge), ["path", case.slew, case.load, edge]))
        expected.append((("net", index), ["net", case.slew, case.load]))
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
            if len(seen) != len(words) or seen[0] != words[0] or \
                    (words[0] == "path" and seen[3] != words[3]):
                raise GateError(f"OpenSTA marker '{line}' where "
                                f"'{' '.join(map(str, words))}' is expected")
            if words[0] in ("path", "net"):
                echoed = (number(seen[1], "slew"), number(seen[2], "load"))
                if echoed != (words[1], words[2]):
                    raise GateError(f"OpenSTA marker '{line}' is not for "
                                    f"{words[1]},{words[2]}")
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


def parse_path(text, edge, clock_slew):
    """Arrival and slew at the capture flop's D in ps, with the load that
    the launch flop's Q was looked up at."""
    lines = text.splitlines()
    arrow = "^" if edge == "rise" else "v"
    wanted_heads = {
        "Startpoint": f"ff1 {FLOP_LINE}",
        "Endpoint":   f"ff2 {FLOP_LINE}",
        "Path Group": "clock",
        "Path Type":  "max",
    }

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
    index += 2

    # Data path rows, in order
    rows = [
        ("clock clock (rise edge)",          ("Time",)),
        ("clock network delay (ideal)",      ("Time",)),
        (f"^ ff1/{CLOCK_PIN} ({CELL})",      ("Slew", "Time")),
        (f"{arrow} ff1/{OUTPUT_PIN} ({CELL})", ("Cap", "Slew", "Delay", "Time")),
        (f"{arrow} ff2/{DATA_PIN} ({CELL})", ("Slew", "Time")),
        ("data arrival time",                ("Time",)),
    ]
    found = []
    for description, needed in rows:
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
        found.append(values)
    clock, network, clock_pin, launch, capture, arrival = found

    for values, what in ((clock, "clock edge"), (network, "clock network"),
                         (clock_pin, "launch clock pin")):
        if values["Time"] != 0:
            raise GateError(f"OpenSTA {what} at {values['Time']} ns, not at zero")
    if not close(clock_pin["Slew"], clock_slew, REPORT_TOLERANCE):
        raise GateError(f"OpenSTA clock slew {clock_pin['Slew']} ns, not {clock_slew} ns")
    if not close(capture["Time"], launch["Time"], REPORT_TOLERANCE) \
            or not close(arrival["Time"], capture["Time"], REPORT_TOLERANCE):
        raise GateError("OpenSTA arrival at the capture flop differs from the launch")
    if not close(capture["Slew"], launch["Slew"], REPORT_TOLERANCE):
        raise GateError("OpenSTA slew at the capture flop differs from the launch")
    if launch["Time"] <= 0 or capture["Slew"] <= 0:
        raise GateError("OpenSTA arrival or slew is not positive")

    # Required side, read up to its slack only
    rest = [line.strip() for line in lines[index:] if line.strip()]
    if not rest or not re.fullmatch(r"\S+\s+slack \((MET|VIOLATED)\)", rest[-1]):
        raise GateError("OpenSTA path report has no slack line")

    return PathReport(arrival["Time"] * PS_PER_NS, capture["Slew"] * PS_PER_NS,
                      launch["Cap"])


def capacitance_range(text, what):
    low, dash, high = text.partition("-")
    low = number(low, what)
    high = number(high, what) if dash else low
    if not 0 <= low <= high:
        raise GateError(f"{what} '{text}' is not a range")
    return low, high


def parse_net(text, wire_load):
    """Least and greatest total capacitance of the net 'stage' in pF."""
    values = {}
    lists = {"Driver pins": [], "Load pins": []}
    current = None
    named = False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            current = None
            continue
        if stripped == "Net stage" and not named:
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
        raise GateError("OpenSTA net report is not for net stage")
    for name in ("Pin capacitance", "Wire capacitance", "Total capacitance",
                 "Number of drivers", "Number of loads"):
        if name not in values:
            raise GateError(f"OpenSTA net report has no {name}")
    wire = number(values["Wire capacitance"], "wire capacitance")
    if not close(wire, wire_load, WIRE_TOLERANCE):
        raise GateError(f"OpenSTA wire capacitance {wire} pF, not {wire_load} pF")
    if values["Number of drivers"] != "1" or values["Number of loads"] != "1":
        raise GateError("net stage does not have one driver and one load")
    if lists["Driver pins"] != [f"ff1/{OUTPUT_PIN} output ({CELL})"]:
        raise GateError(f"net stage driven by {lists['Driver pins']}")
    if len(lists["Load pins"]) != 1 or \
            not lists["Load pins"][0].startswith(f"ff2/{DATA_PIN} input ({CELL}) "):
        raise GateError(f"net stage loads {lists['Load pins']}")
    pin_low, pin_high = capacitance_range(values["Pin capacitance"], "pin capacitance")
    if pin_low <= 0:
        raise GateError("OpenSTA sees no pin capacitance on net stage")
    return capacitance_range(values["Total capacitance"], "total capacitance")


def parse_sta(text, cases):
    """Path reports by (case index, edge). The load each lookup used must be
    the capture pin plus the wire load."""
    sections = split_sections(text, cases)
    results = {}
    for index, case in enumerate(cases):
        low, high = parse_net(sections[("net", index)], case.load)
        for edge in EDGES:
            path = parse_path(sections[("path", index, edge)], edge, case.slew)
            if not low - REPORT_TOLERANCE <= path.cap_pf <= high + REPORT_TOLERANCE:
                raise GateError(f"OpenSTA looked up {path.cap_pf} pF for {case.label()} "
                                f"{edge}, the net holds {low} to {high} pF")
            results[(index, edge)] = path
    return results


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
MEASURES = ("t_clock", "t_stage", "t_low", "t_high",
            "stage_start", "stage_end", "ff2_start", "ff2_end")
MEAS_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
TROUBLE_RE = re.compile(r"\berror\b|\bfailed\b|timestep too small|"
                        r"simulation interrupted|aborted|doAnalyses", re.IGNORECASE)


def parse_measures(text, names=MEASURES):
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
    """Source points in ns. The preparatory rises load the old level into
    both flops, so the capture flop holds it through the test edge."""

    def __init__(self, clock_slew_ns, edge):
        ramp = ramp_of(clock_slew_ns)
        period = 2 * ramp + HIGH_NS + LOW_NS
        rises = [START_NS + count * period for count in range(PREP_EDGES + 1)]

        self.clock = [(0.0, 0.0)]
        for start in rises[:-1]:
            self.clock += [(start, 0.0), (start + ramp, VDD),
                           (start + ramp + HIGH_NS, VDD), (start + 2 * ramp + HIGH_NS, 0.0)]
        self.clock += [(rises[-1], 0.0), (rises[-1] + ramp, VDD)]
        self.test_rise = len(rises)
        self.test_start = rises[-1]
        self.test_edge = rises[-1] + ramp / 2

        data_start = rises[-2] + 2 * ramp + HIGH_NS + DATA_LEAD_NS
        self.data = [(0.0, old_level(edge)), (data_start, old_level(edge)),
                     (data_start + ramp_of(DATA_SLEW_NS), new_level(edge))]

        self.end = rises[-1] + ramp + AFTER_NS
        self.stop = stop_time(self.end)


def pwl(points):
    return " ".join(f"{time:.6f}n {value:g}" for time, value in points)


def ns(value):
    return f"{value:.6f}n"


def deck(template, pdk_root, case, edge):
    bench = Bench(float(case.slew), edge)
    load_ff = float(case.load) * 1e3
    wire = f"cwire stage 0 {load_ff:g}f" if case.load > 0 else "* none"
    fields = {
        "cell": CELL,
        "models": MODELS,
        "netlist": str(Path(pdk_root) / NETLIST),
        "temp": TEMP,
        "vdd": f"{VDD:g}",
        "half": f"{VDD / 2:g}",
        "low": f"{VDD * LOW_SHARE:g}",
        "high": f"{VDD * HIGH_SHARE:g}",
        "clock": pwl(bench.clock),
        "data": pwl(bench.data),
        "wire": wire,
        "step": ns(STEP_NS),
        "stop": ns(bench.stop),
        "test_rise": bench.test_rise,
        "test_start": ns(bench.test_start),
        "end": ns(bench.end),
        "cross": edge,
    }
    try:
        text = template.format(**fields)
    except (KeyError, IndexError, ValueError) as error:
        raise GateError(f"deck template placeholder not filled: {error}")
    return text, bench


def settled(value, rail):
    return abs(float(value) - rail) < SETTLED_SHARE * VDD


def spice_result(found, bench, edge):
    """Arrival and slew at the capture flop's D in ps from one run's
    measures. A bench that did not behave as planned raises."""
    clock_ns = float(found["t_clock"]) * 1e9
    if abs(clock_ns - bench.test_edge) * 1e3 > PLAN_LIMIT_PS:
        raise GateError(f"test clock edge at {clock_ns:.6f} ns, planned "
                        f"{bench.test_edge:.6f} ns")
    for name, rail in (("stage_start", old_level(edge)), ("stage_end", new_level(edge)),
                       ("ff2_start", old_level(edge)), ("ff2_end", old_level(edge))):
        if not settled(found[name], rail):
            raise GateError(f"{name} is {float(found[name]):.4f} V, not near {rail:g} V")

    arrival = (found["t_stage"] - found["t_clock"]) * PS_PER_NS * Decimal("1e9")
    if edge == "rise":
        slew = found["t_high"] - found["t_low"]
    else:
        slew = found["t_low"] - found["t_high"]
    slew *= PS_PER_NS * Decimal("1e9")
    if arrival <= 0 or slew <= 0:
        raise GateError("arrival or slew at the capture flop is not positive")
    return arrival, slew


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


def figures_of(cases, sta_values, sta_problem, spice_runs):
    """spice_runs maps (case index, edge) to (arrival, slew) or a failure
    text."""
    figures = []
    for index, case in enumerate(cases):
        for edge in EDGES:
            spice = spice_runs[(index, edge)]
            for position, quantity in enumerate(QUANTITIES):
                figure = Figure(f"{quantity}_{edge}/{case.label()}")
                if isinstance(spice, str):
                    figure.problem = f"ngspice: {spice}"
                else:
                    figure.spice = spice[position]
                if sta_problem:
                    figure.problem = figure.problem or f"OpenSTA: {sta_problem}"
                else:
                    path = sta_values[(index, edge)]
                    figure.sta = path.arrival_ps if quantity == "arrival" else path.slew_ps
                figures.append(figure)
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_sta(sta, liberty, cases, work):
    env = sta_environment(liberty, CELL, CLOCK_PIN, [case.point() for case in cases],
                          STA_DATA_PIN=DATA_PIN, STA_OUTPUT_PIN=OUTPUT_PIN,
                          STA_TIE_HIGH=" ".join(TIE_HIGH))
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
        return spice_result(parse_measures(log), bench, edge)
    except GateError as error:
        raise GateError(f"{tag}: {error}")


# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------
def check_subcircuit(netlist_text):
    """The benches connect the cell by position, so its port order must be
    the one they were written for."""
    wanted = [CELL.lower()] + [port.lower() for port in PORTS]
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", CELL.lower()]:
            if words[1:] != wanted:
                raise GateError(f"{CELL} ports in the kit netlist are "
                                f"'{' '.join(line.split()[2:])}', not '{' '.join(PORTS)}'")
            return
    raise GateError(f"no subcircuit {CELL} in the kit netlist")


def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Times a flop-to-flop path in OpenSTA with a library under test "
                    "and compares it with ngspice of the same path.")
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
    def __init__(self, cases, liberty, sta, ngspice, pdk_root, template, work):
        self.cases = cases
        self.liberty = liberty
        self.sta = sta
        self.ngspice = ngspice
        self.pdk_root = pdk_root
        self.template = template
        self.work = work


def prepare(options):
    cases = parse_cases(read_text(options.cases, "cases"), str(options.cases))

    liberty = readable_library(options.liberty)
    sta = shutil.which(options.sta)
    if sta is None:
        raise GateError(f"{options.sta} is not on PATH")
    ngspice = shutil.which(options.ngspice)
    if ngspice is None:
        raise GateError(f"{options.ngspice} is not on PATH")
    if not SCRIPT.is_file():
        raise GateError(f"OpenSTA script {SCRIPT.name} is missing")
    template = read_text(TEMPLATE, "deck template")

    if not options.pdk_root:
        raise GateError("PDK_ROOT is not set")
    pdk_root = Path(options.pdk_root)
    spiceinit = pdk_root / SPICEINIT
    if not spiceinit.is_file():
        raise GateError(f"kit spiceinit not found under PDK_ROOT ({SPICEINIT})")
    check_subcircuit(read_text(pdk_root / NETLIST, "kit netlist"))

    work = Path(options.work).resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spiceinit, work / ".spiceinit")
    except OSError as error:
        raise GateError(f"cannot prepare work folder {options.work}: {error.strerror}")
    return Setup(cases, liberty, sta, ngspice, pdk_root, template, work)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def gate(options, out=None):
    setup = prepare(options)
    cases = setup.cases

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs + 1) as pool:
        sta_run = pool.submit(run_sta, setup.sta, setup.liberty, cases, setup.work)
        spice_futures = {
            (index, edge): pool.submit(run_spice, setup.ngspice, setup.pdk_root,
                                       setup.template, case, edge, setup.work,
                                       f"path_{index + 1}_{edge}")
            for index, case in enumerate(cases) for edge in EDGES
        }

        sta_values, sta_problem = None, None
        try:
            sta_values = sta_run.result()
        except GateError as error:
            sta_problem = str(error)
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
