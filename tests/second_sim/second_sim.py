#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# second_sim.py -- plain ngspice decks confirming Slipcq points and delays
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# ----------------------------------------------------------------------------
# Corner and bench constants
# ----------------------------------------------------------------------------
VDD          = 1.2        # V
HALF         = VDD / 2    # V, delay threshold
TEMP         = 25         # C
MODELS       = ".lib cornerMOSlv.lib mos_tt"
NETLIST      = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT    = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# ngspice sets its OpenMP thread count when it loads a circuit, whatever
# OMP_NUM_THREADS says. Two runs of two threads each on two cores took 15
# times as long as two runs of one thread, so each run folder's copy of the
# spiceinit asks for one.
ONE_THREAD   = "\nset num_threads=1\n"
LOAD_FF      = 23.4       # fF on Q and Q_N
SLEW_SPAN    = 0.6        # 20-80 % share of a straight ramp
FAST_SLEW_NS = 0.0186     # ns, preparatory clock edges
PREP_START   = 0.2        # ns, start of the preparatory clock rise

# The maximum step is the corner's, because at a hold on the edge of
# capture the clock-to-Q moves by tens of ps between steps
CORNER       = Path(__file__).resolve().parents[2] / "corners" / "typ.toml"


def corner_step_ns(path=CORNER):
    try:
        with open(path, "rb") as handle:
            step_ps = tomllib.load(handle)["search"]["max_step_ps"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"second_sim: no maximum step in {path}: {error}")
    if not isinstance(step_ps, (int, float)) or step_ps <= 0:
        raise SystemExit(f"second_sim: maximum step in {path} is not positive")
    return step_ps / 1000


STEP_NS      = corner_step_ns()
SETTLE_NS    = 1.0        # ns, quiet time ahead of the test ramp and data
HIGH_GAP_NS  = 0.5        # ns, preparatory rise end to clock fall start
AFTER_NS     = 0.5        # ns, observation past the edge, before 3 Tccq
TCCQ_SETUP   = 1.0        # ns, Tccq setup less the data ramp
TCCQ_WAIT_NS = 3.0        # ns, Tccq run observation in place of 3 Tccq

# Delay bench, as Slipcq builds it
OUTPUT_SETTLE_NS = 12.0     # ns per pF of the larger output load
DELAY_STEP_NS    = 0.1      # ns per pF of the measured output's load
LEAST_STEP_NS    = 0.0005   # ns
DELAY_WAIT_NS    = 1.0      # ns, observation past the clock ramp and the settling
SLEW_LOWER       = 0.2      # of VDD
SLEW_UPPER       = 0.8      # of VDD
SETTLED_SHARE    = 1e-3     # of VDD, output distance from its rail at the test ramp

# ----------------------------------------------------------------------------
# Pass limits
# ----------------------------------------------------------------------------
TIME_LIMIT_PS  = 1.0       # direct timing against Slipcq
NEIGHBOUR_PS   = 10.0      # min_dq neighbours either side
NOISE_PS       = 0.3       # D-to-Q noise allowed at a neighbour
GLITCH_SHARE   = 0.05      # of VDD, Q excursion that counts as disturbed
BACK_PS        = 3.0       # step below a boundary or hold that must fail
CAP_LIMIT      = 0.25      # relative, AC average against Slipcq's mean
PLAN_LIMIT_PS  = 0.05      # measured source crossing against its plan
CAPTURED_SHARE = 0.05      # of VDD, Q's distance from the captured rail at the end
PUSHOUT_RATIO  = 1.10      # clock-to-Q over its reference at a pushout
DELAY_LIMIT_PS = 1.0       # delay and transition against Slipcq

# Latch criteria
FLAT_TOLERANCE_PS = 1.0    # D-to-Q against the flat value at a min_dq setup
LATCH_BACK_PS     = 5.0    # step below a min_dq setup that must leave that tolerance
PUSHOUT_SHARE     = 0.10   # of VDD, Q excursion that ends a latch's pushout hold
BRACKET_PS        = 20.0   # bisection bracket either side of a written hold
RESOLUTION_PS     = 0.1    # bracket width that ends a bisection, finer than Slipcq's 1 ps

# The written min_dq setup is the latest sweep point no more than the
# tolerance above the flat D-to-Q, and the point one step earlier was swept
# and found outside it. Slipcq's spans of 300, 66.7 and 14.8 ps at 10
# points leave a last step of 1.65 ps, so LATCH_BACK_PS lies past that
# earlier point. A larger last step would need a larger LATCH_BACK_PS, not a
# wider tolerance.

# The pushout limit is 1.10 times a reference that the two simulations may
# give TIME_LIMIT_PS apart, so a clock-to-Q at the pushout (a D-to-Q on the
# latch) may pass the second simulation's limit by 1.10 times that.
PUSHOUT_SLACK_PS = PUSHOUT_RATIO * TIME_LIMIT_PS

# Hold reference: late edge this far past the clock, plus one data ramp
REFERENCE_HOLD_NS = 1.0

# Small-signal capacitance
# Near the trip point D's capacitance peaks sharply (about 9 fF at 0.6 V, 1.3
# fF a tenth of a volt away). At 100 MHz that peak is already cut by the
# internal node's own pole, and a 0.3 V bias step overstates the average by
# half, so the sweep runs at 10 MHz in 5 mV steps.
CAP_FREQUENCY = 10e6      # Hz
CAP_BIAS_STEP = 0.005     # V
CAP_SHOWN     = (0.0, 0.3, 0.6, 0.9, 1.2)

# ----------------------------------------------------------------------------
# Value names
# ----------------------------------------------------------------------------
# The hold's clock-to-Q is either a value or 'hold_clock_to_q_missing = 1', so
# it is checked apart from these lists.
VALUE_NAMES = (
    "data_slew_ns", "clock_slew_ns", "edge", "tccq_ps", "boundary_ps",
    "setup_ps", "setup_at_window_end", "tpcq_ps", "hold_ps",
    "hold_at_window_end", "cap_D_rise_ff", "cap_D_fall_ff",
)
POINT_NAMES = (
    "data_slew_ns", "clock_slew_ns", "edge", "tccq_ps",
    "boundary_ps", "boundary_ok", "boundary_at_window_end", "boundary_runs",
    "setup_ps", "setup_ok", "setup_at_window_end", "setup_runs", "tpcq_ps",
    "hold_ps", "hold_ok", "hold_at_window_end", "hold_runs",
    "pushout_setup_ps", "pushout_setup_ok", "pushout_setup_at_window_end",
    "pushout_setup_runs", "pushout_setup_clock_to_q_ps", "hold_reference_ps",
    "pushout_hold_ps", "pushout_hold_ok", "pushout_hold_at_window_end",
    "pushout_hold_runs", "pushout_hold_clock_to_q_ps", "runs",
)
CAP_NAMES = (
    "cap_CLK_rise_ff", "cap_CLK_fall_ff", "cap_D_rise_ff", "cap_D_fall_ff",
    "cap_RESET_B_rise_ff", "cap_RESET_B_fall_ff",
)
FLAG_NAMES = (
    "boundary_ok", "boundary_at_window_end", "setup_ok", "setup_at_window_end",
    "hold_ok", "hold_at_window_end", "hold_clock_to_q_missing",
    "pushout_setup_ok", "pushout_setup_at_window_end",
    "pushout_hold_ok", "pushout_hold_at_window_end",
)
EDGES = ("rise", "fall")


class ValuesError(Exception):
    pass


class SimError(Exception):
    pass


class BenchError(Exception):
    pass


class SlipcqError(Exception):
    pass


class FigureError(Exception):
    pass


class RootError(Exception):
    pass


CHECK_ERRORS = (SimError, BenchError, FigureError, RootError)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
DEFAULT_CELL = ROOT / "cells" / "sg13g2_dfrbp_1.toml"
SUPPLY_NODES = {"VDD": "vdd", "VSS": "vss"}


ROLE_NODES = ("clk", "d", "q")


class Cell:
    """Nodes of one cell in the decks. The clock, the data pin and the output
    that follows it take the nodes clk, d and q that the measurements name,
    every other pin its own name in lower case. A state of a constrained pin
    names its follower and whether it moves against the pin (follower_inverted).
    Pins in driven have a source of their own in the deck."""

    def __init__(self, name, ports, clock, data, outputs, side, follower=None,
                 follower_inverted=False, driven=()):
        self.name = name
        self.ports = list(ports)
        self.clock = clock
        self.data = data
        self.outputs = dict(outputs)
        self.side = dict(side)
        self.follower_inverted = follower_inverted

        if follower is None:
            followers = [pin for pin, follows in self.outputs.items() if follows == data]
            if len(followers) != 1:
                raise BenchError(f"{name}: {len(followers)} outputs follow {data}, one is needed")
            follower = followers[0]
        elif follower not in self.outputs:
            raise BenchError(f"{name}: {follower} is not an output")
        self.follower = follower

        pins = [clock, data, *self.outputs, *self.side, *driven]
        if len(set(pins)) != len(pins):
            raise BenchError(f"{name}: a pin has two roles")
        missing = [pin for pin in pins if pin not in self.ports]
        if missing:
            raise BenchError(f"{name}: {', '.join(missing)} not a port of the subcircuit")
        unknown = [port for port in self.ports if port not in pins and port not in SUPPLY_NODES]
        if unknown:
            raise BenchError(f"{name}: port {', '.join(unknown)} has no pin or side level")
        nodes = [self.node(port) for port in self.ports]
        if len(set(nodes)) != len(nodes):
            raise BenchError(f"{name}: two ports share a node")

    def node(self, pin):
        if pin in SUPPLY_NODES:
            return SUPPLY_NODES[pin]
        roles = {self.clock: "clk", self.data: "d", self.follower: "q"}
        if pin in roles:
            return roles[pin]
        # A side pin named like a role node (D in a scan state) is renamed
        name = pin.lower()
        return f"{name}_side" if name in ROLE_NODES else name

    def q_edge(self, edge):
        """The follower's edge for an edge of the data pin"""
        return opposite(edge) if self.follower_inverted else edge

    def inverted(self, output):
        """Whether an output follows the data pin inverted"""
        follows = self.outputs.get(output)
        if follows == self.data:
            return False
        if follows == "!" + self.data:
            return True
        raise BenchError(f"{self.name}: {output} is not an output that follows {self.data}")

    def dut(self):
        return "xdut " + " ".join(self.node(port) for port in self.ports) + " " + self.name

    def side_sources(self):
        return "\n".join(f"v{self.node(pin)} {self.node(pin)} 0 {VDD if level else 0.0:g}"
                         for pin, level in self.side.items())

    def loads(self, load_ff):
        """Capacitor lines, load_ff a value for every output or one by name.
        An output without load gets no capacitor."""
        lines = []
        for output in self.outputs:
            value = load_ff[output] if isinstance(load_ff, dict) else load_ff
            if value > 0:
                lines.append(f"c{self.node(output)} {self.node(output)} 0 {value:g}f")
        return "\n".join(lines)


def subckt_ports(netlist_text, name):
    ports = None
    lines = netlist_text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] != name:
            continue
        if ports is not None:
            raise BenchError(f"subcircuit {name} defined twice in the kit netlist")
        ports = fields[2:]
        for more in lines[number + 1:]:
            if not more.startswith("+"):
                break
            ports += more[1:].split()
    if ports is None:
        raise BenchError(f"no subcircuit {name} in the kit netlist")
    return [port for port in ports if "=" not in port]


class Description:
    """The parts of a Slipcq cell description that the decks need. A
    latch's [latch] group stands in the place of the [ff] group."""

    def __init__(self, path, kind="flip_flop"):
        try:
            with open(path, "rb") as handle:
                description = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"cannot read cell description: {error}")
        try:
            self.name = description["name"]
            self.clock = description["clock"]
            self.constrained = list(description["constrained"])
            pins = description["pin"]
            self.side = dict(description.get("side", {}))
            self.outputs = {pin["name"]: pin.get("follows") for pin in pins
                            if pin.get("direction") == "output"}
            self.functions = {pin["name"]: pin.get("function") for pin in pins
                              if pin.get("direction") == "output"}
            self.inputs = [pin["name"] for pin in pins if pin.get("direction") == "input"]
            self.states = [(state["pin"], dict(state["side"]))
                           for state in description.get("state", [])]
            self.ff = dict(description.get("ff" if kind == "flip_flop" else "latch", {}))
            self.clock_edge = description.get("clock_edge", "rise")
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}: incomplete cell description ({error!r})")
        if description.get("kind") != kind:
            raise BenchError(f"{path}: not a {kind.replace('_', '-')}")
        levels = list(self.side.values()) + [level for _, side in self.states
                                             for level in side.values()]
        if any(level not in (0, 1) or isinstance(level, bool) for level in levels):
            raise BenchError(f"{path}: side levels must be 0 or 1")
        self.path = path

    def unset(self, data, side):
        return [pin for pin in self.inputs if pin not in (self.clock, data) and pin not in side]

    def states_of(self, pin):
        return [side for name, side in self.states if name == pin]

    def cell(self, netlist_text, data, side, **follower):
        unset = self.unset(data, side)
        if unset:
            raise BenchError(f"{self.path}: no side level for {', '.join(unset)}")
        return Cell(self.name, subckt_ports(netlist_text, self.name), self.clock, data,
                    self.outputs, side, **follower)


def load_cell(path, netlist_text):
    """The deck view of a Slipcq cell description with one constrained pin."""
    description = Description(path)
    if len(description.constrained) != 1:
        raise BenchError(f"{path}: {len(description.constrained)} constrained pins, one is needed")
    return description.cell(netlist_text, description.constrained[0], description.side)


def latch_cell(path, netlist_text):
    """The deck view of a latch that is open while its enable is high, with
    one constrained pin and an output that follows it."""
    description = Description(path, "latch")
    if len(description.constrained) != 1:
        raise BenchError(f"{path}: {len(description.constrained)} constrained pins, one is needed")
    if description.clock_edge != "fall" or description.ff.get("enable") != description.clock:
        raise BenchError(f"{path}: the latch must be open while {description.clock} is high")
    data = description.constrained[0]
    if description.ff.get("data_in") != data:
        raise BenchError(f"{path}: [latch] data_in is not {data}")
    cell = description.cell(netlist_text, data, description.side)
    cell.inverted(cell.follower)
    return cell


def state_cell(path, netlist_text, pin, levels, inverted):
    """The deck view of one state of a constrained pin. levels must be one
    of the pin's [[state]] side tables, and the output of the flip-flop's
    state follows the pin, inverted where the state says so."""
    description = Description(path)
    if pin not in description.constrained:
        raise BenchError(f"{path}: {pin} is not constrained")
    if levels not in description.states_of(pin):
        shown = ", ".join(f"{name}={level}" for name, level in sorted(levels.items()))
        raise BenchError(f"{path}: {pin} has no state {shown}")
    state = description.ff.get("state")
    outputs = [name for name, function in description.functions.items() if function == state]
    if len(outputs) != 1:
        raise BenchError(f"{path}: {len(outputs)} outputs carry the state '{state}'")
    clash = sorted(set(levels) & set(description.side))
    if clash:
        raise BenchError(f"{path}: state of {pin} sets the side pin {', '.join(clash)}")
    return description.cell(netlist_text, pin, {**description.side, **levels},
                            follower=outputs[0], follower_inverted=inverted)


class Arc:
    """A clear or preset arc as the cell description defines it: the pin's
    asserted level, and the output's new level after the flip-flop's state
    is cleared or preset."""

    def __init__(self, description, pin, output):
        ff = description.ff
        kinds = [kind for kind in ("clear", "preset") if ff.get(kind) in (pin, "!" + pin)]
        if len(kinds) != 1:
            raise BenchError(f"{description.path}: {pin} is neither the clear nor the preset pin")
        if output not in description.outputs:
            raise BenchError(f"{description.path}: {output} is not an output")
        function = description.functions[output]
        if function not in (ff.get("state"), ff.get("state_negated")):
            raise BenchError(f"{description.path}: {output} carries neither the state nor its "
                             f"negation")
        negated = function == ff.get("state_negated")
        self.pin = pin
        self.output = output
        self.asserted_high = ff[kinds[0]] == pin
        self.output_rises = (kinds[0] == "preset") != negated
        self.timing_type = "preset" if self.output_rises else "clear"
        self.edge = "rise" if self.output_rises else "fall"

        follows = description.outputs[output] or ""
        self.data = follows.lstrip("!")
        if self.data not in description.inputs:
            raise BenchError(f"{description.path}: {output} follows no input")
        # Data level that stores the output's old level
        self.stored = int(self.output_rises == follows.startswith("!"))


def async_cell(path, netlist_text, pin, output, levels):
    """The deck view of a clear or preset arc, and the arc. levels holds the
    inputs that the description leaves without a side level."""
    description = Description(path)
    arc = Arc(description, pin, output)
    if description.side.get(pin) != (0 if arc.asserted_high else 1):
        raise BenchError(f"{path}: [side] must hold {pin} released")
    clash = sorted(set(levels) & (set(description.side) | {arc.data, description.clock}))
    if clash:
        raise BenchError(f"{path}: side levels of the arc set {', '.join(clash)}")
    side = {name: level for name, level in description.side.items() if name != pin}
    side.update(levels)
    unset = [name for name in description.unset(arc.data, side) if name != pin]
    if unset:
        raise BenchError(f"{path}: no side level for {', '.join(unset)}")
    cell = Cell(description.name, subckt_ports(netlist_text, description.name),
                description.clock, arc.data, description.outputs, side, driven=(pin,))
    return cell, arc


def kit_netlist(pdk_root):
    try:
        return (Path(pdk_root) / NETLIST).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit netlist: {error}")


def kit_cell(pdk_root, path):
    return load_cell(path, kit_netlist(pdk_root))


# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------
LINE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class Figures(dict):
    """Values by name, and the reason for each name whose value is unusable"""

    def __init__(self):
        super().__init__()
        self.garbled = {}


def value_of(name, raw):
    if name == "edge":
        if raw not in EDGES:
            raise ValuesError(f"edge '{raw}' is not rise or fall")
        return raw
    try:
        number = float(raw)
    except ValueError:
        raise ValuesError(f"'{name}' has no number: '{raw}'")
    if not math.isfinite(number):
        raise ValuesError(f"'{name}' is not finite")
    if name in FLAG_NAMES and number not in (0.0, 1.0):
        raise ValuesError(f"flag '{name}' is not 0 or 1")
    return number


def value_lines(text):
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            yield number, line


def parse_values(text, source="values", required=VALUE_NAMES, point=True):
    values = {}
    for number, line in value_lines(text):
        match = LINE_RE.match(line)
        if not match:
            raise ValuesError(f"{source}:{number}: unparsed line '{line}'")
        name, raw = match.groups()
        if name in values:
            raise ValuesError(f"{source}:{number}: '{name}' given twice")
        try:
            values[name] = value_of(name, raw)
        except ValuesError as error:
            raise ValuesError(f"{source}:{number}: {error}")

    missing = [name for name in required if name not in values]
    if missing:
        raise ValuesError(f"{source}: missing {', '.join(missing)}")
    if not point:
        return values

    for name in ("data_slew_ns", "clock_slew_ns"):
        if values[name] <= 0:
            raise ValuesError(f"{source}: '{name}' must be positive")
    given = "hold_clock_to_q_ps" in values
    absent = values.get("hold_clock_to_q_missing") == 1.0
    if given == absent:
        raise ValuesError(f"{source}: give exactly one of hold_clock_to_q_ps and "
                          f"hold_clock_to_q_missing = 1")
    return values


def parse_output(text, source):
    """Figures of a Slipcq output, kept line by line. Gives the figures and a
    list of problems. A name whose line is garbled or given twice is held
    back with its reason, so only the checks that need it fail."""
    figures, problems = Figures(), []
    for number, line in value_lines(text):
        match = LINE_RE.match(line)
        if not match:
            problems.append(f"{source}:{number}: unparsed line '{line}'")
            continue
        name, raw = match.groups()
        if name in figures or name in figures.garbled:
            problems.append(f"{source}:{number}: '{name}' given twice")
            figures.pop(name, None)
            figures.garbled[name] = f"'{name}' given twice in {source}"
            continue
        try:
            figures[name] = value_of(name, raw)
        except ValuesError as error:
            problems.append(f"{source}:{number}: {error}")
            figures.garbled[name] = f"{error} in {source}"
    return figures, problems


def figure(values, name):
    if name in values:
        return values[name]
    reason = getattr(values, "garbled", {}).get(name)
    raise FigureError(reason or f"{name} not printed")


def read_values(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValuesError(f"cannot read values file: {error}")
    return parse_values(text, str(path))


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
MEAS_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FAILED_RE = re.compile(r"^\s*\.meas\w*\s+\w+\s+([A-Za-z_][A-Za-z0-9_]*)\b.*failed",
                       re.IGNORECASE)
MEAS_ERROR_RE = re.compile(r"^\s*error:\s*measure\s+([A-Za-z_][A-Za-z0-9_]*)\s",
                           re.IGNORECASE)
ERROR_RE = re.compile(r"^\s*(error\b|.*\berror:)|timestep too small|"
                      r"simulation interrupted|aborted", re.IGNORECASE)


def parse_measures(text, names, optional=()):
    """Measure results by name. A measure in 'optional' that did not trigger
    gives None, every other failure raises."""
    found = {}
    for line in text.splitlines():
        if "failed" in line.lower():
            failed = FAILED_RE.match(line)
            name = failed.group(1).lower() if failed else None
            if name is None:
                match = MEAS_RE.match(line)
                name = match.group(1).lower() if match else None
            if name in optional and name not in found:
                found[name] = None
                continue
            raise SimError(f"measure failed: {line.strip()}")
        match = MEAS_RE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise SimError(f"measure '{name}' reported twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise SimError(f"measure '{name}' unparsed: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"no result for measure {', '.join(missing)}")
    return found


def check_log(text, optional=()):
    for line in text.splitlines():
        measure = MEAS_ERROR_RE.match(line)
        if measure and measure.group(1).lower() in optional:
            continue
        if ERROR_RE.search(line):
            raise SimError(f"ngspice reported: {line.strip()}")


def parse_cap_points(text, biases):
    points = []
    for line in text.splitlines():
        if not line.startswith("cap_point"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise SimError(f"unparsed capacitance line: {line.strip()}")
        try:
            bias, real, imag = (float(field) for field in fields[1:])
        except ValueError:
            raise SimError(f"unparsed capacitance line: {line.strip()}")
        points.append((bias, real, imag))
    if len(points) != len(biases):
        raise SimError(f"{len(points)} capacitance points for {len(biases)} biases")
    for (bias, _, imag), planned in zip(points, biases):
        if abs(bias - planned) > 1e-9:
            raise SimError(f"capacitance point at {bias} V, planned {planned} V")
        if imag <= 0:
            raise SimError(f"current at {bias} V is not capacitive (imag {imag:.4g} A)")
    return points


def parse_wave(text, source="wave"):
    """Time and value columns as written by wrdata, in file order."""
    samples = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise SimError(f"{source}:{number}: unparsed sample '{line.strip()}'")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise SimError(f"{source}:{number}: sample is not finite")
        if samples and time < samples[-1][0]:
            raise SimError(f"{source}:{number}: time runs backwards")
        samples.append((time, value))
    if len(samples) < 2:
        raise SimError(f"{source}: {len(samples)} samples, a waveform needs two")
    return samples


def value_at(samples, time):
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if t0 <= time <= t1:
            if t1 == t0:
                return v1
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise SimError(f"time {time:.6g} lies outside the waveform")


class Settled:
    """Q's first sample inside the band around the captured rail, and its
    largest distance from that rail from then to the window end."""

    def __init__(self, entry_ps, peak_v):
        self.entry_ps = entry_ps
        self.peak_v = peak_v

    def disturbed(self, limit_v):
        return self.entry_ps is None or self.peak_v >= limit_v

    def shown(self):
        if self.entry_ps is None:
            return "never in the band"
        return f"in the band from {self.entry_ps:.1f} ps, peak {self.peak_v * 1e3:.2f} mV"


def settle(samples, rail, start, end, edge_time, limit_v=GLITCH_SHARE * VDD, enter_by=None):
    """Times in the unit of the samples. The entry is given relative to
    edge_time, in ps when the samples are in ns. Q must enter the band by
    enter_by (default: the window end)."""
    if enter_by is None:
        enter_by = end
    if not (start <= end):
        raise SimError("band window starts after it ends")
    if start < samples[0][0] or end > samples[-1][0]:
        raise SimError(f"band window {start:.6g} to {end:.6g} is not covered by the "
                       f"waveform ({samples[0][0]:.6g} to {samples[-1][0]:.6g})")

    entry, peak = None, 0.0
    for time, value in samples:
        if time < start:
            continue
        if time > end:
            break
        distance = abs(value - rail)
        if entry is None:
            if distance < limit_v and time <= enter_by:
                entry, peak = time, distance
            continue
        peak = max(peak, distance)
    if entry is None:
        return Settled(None, None)
    peak = max(peak, abs(value_at(samples, end) - rail))
    return Settled((entry - edge_time) * 1e3, peak)


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------
class Result:
    def __init__(self, name, passed, detail, listed=False):
        self.name = name
        self.passed = passed
        self.detail = detail
        self.listed = listed

    def line(self):
        word = "LISTED" if self.listed else "PASS" if self.passed else "FAIL"
        return f"{word} {self.name} {self.detail}"


def flag_note(flagged):
    return " (at window end)" if flagged else ""


def compare_time(name, measured_ps, expected_ps, limit_ps=TIME_LIMIT_PS, flagged=False):
    difference = measured_ps - expected_ps
    passed = abs(difference) <= limit_ps
    return Result(name, passed,
                  f"second {measured_ps:.3f} ps, slipcq {expected_ps:.3f} ps, "
                  f"diff {difference:+.3f} ps, limit {limit_ps:g} ps"
                  f"{flag_note(flagged)}")


def compare_min_dq(name, below_ps, centre_ps, above_ps, setup_ps,
                   noise_ps=NOISE_PS, flagged=False):
    """A neighbour given as None did not capture, so its D-to-Q counts as
    unbounded."""
    def shown(value):
        return "no capture" if value is None else f"{value:.3f}"

    bound = lambda value: math.inf if value is None else value
    passed = (centre_ps <= bound(below_ps) + noise_ps and
              centre_ps <= bound(above_ps) + noise_ps)
    return Result(name, passed,
                  f"D-to-Q {shown(below_ps)} / {centre_ps:.3f} / {shown(above_ps)} ps "
                  f"at setup {setup_ps - NEIGHBOUR_PS:.3f} / {setup_ps:.3f} / "
                  f"{setup_ps + NEIGHBOUR_PS:.3f} ps, noise {noise_ps:g} ps"
                  f"{flag_note(flagged)}")


def compare_hold(name, held, other, held_back, other_back, hold_ps,
                 limit_v=GLITCH_SHARE * VDD, flagged=False):
    """held and held_back are Q excursions of the glitch bench, other and
    other_back Settled results of the pulse bench. Every one must be given."""
    if None in (held, other, held_back, other_back):
        return Result(name, False, "error: both hold benches must run at the hold and "
                                   f"{BACK_PS:g} ps earlier")
    undisturbed = held < limit_v and not other.disturbed(limit_v)
    disturbed_back = held_back >= limit_v or other_back.disturbed(limit_v)
    return Result(name, undisturbed and disturbed_back,
                  f"at hold {hold_ps:.3f} ps Q held {held * 1e3:.2f} mV, "
                  f"Q from the other level {other.shown()} (both must stay below "
                  f"{limit_v * 1e3:.0f} mV), at {hold_ps - BACK_PS:.3f} ps Q held "
                  f"{held_back * 1e3:.2f} mV, Q from the other level {other_back.shown()} "
                  f"(one must be disturbed){flag_note(flagged)}")


def compare_hold_clock_to_q(name, clock_to_q_ps, values, flagged=False):
    """clock_to_q_ps is None where the pulse bench does not capture."""
    hold_ps = figure(values, "hold_ps")
    if values.get("hold_clock_to_q_missing") == 1.0:
        if "hold_clock_to_q_ps" in values:
            return Result(name, False, "error: slipcq gives both a hold clock-to-Q and none")
        if clock_to_q_ps is None:
            return Result(name, True, f"no capture at hold {hold_ps:.3f} ps, slipcq "
                                      f"reports none{flag_note(flagged)}")
        return Result(name, False, f"second {clock_to_q_ps:.3f} ps at hold {hold_ps:.3f} ps, "
                                   f"slipcq reports no capture{flag_note(flagged)}")
    return compare_clock_to_q(name, clock_to_q_ps, figure(values, "hold_clock_to_q_ps"),
                              f"hold {hold_ps:.3f} ps", flagged)


def compare_clock_to_q(name, clock_to_q_ps, expected_ps, where, flagged=False):
    """clock_to_q_ps is None where the bench does not capture."""
    if clock_to_q_ps is None:
        return Result(name, False, f"no capture at {where}, slipcq {expected_ps:.3f} ps"
                                   f"{flag_note(flagged)}")
    result = compare_time(name, clock_to_q_ps, expected_ps)
    result.detail += f", at {where}{flag_note(flagged)}"
    return result


def compare_pushout(name, offset_ps, at_ps, back_ps, implied_ps, reference_ps, reference,
                    slack_ps=PUSHOUT_SLACK_PS, flagged=False, implied_missing="not printed"):
    """at_ps and back_ps are the second simulation's clock-to-Q at the
    pushout offset and BACK_PS before it, None without a capture. Both that
    clock-to-Q and Slipcq's own must keep within the limit plus slack_ps,
    and the earlier run must miss or pass the limit. Without Slipcq's
    clock-to-Q (implied_ps None, for the reason implied_missing) the check
    fails and still shows the runs."""
    def shown(value):
        return "no capture" if value is None else f"clock-to-Q {value:.3f} ps"

    limit = PUSHOUT_RATIO * reference_ps
    within = (at_ps is not None and implied_ps is not None and
              max(at_ps, implied_ps) <= limit + slack_ps)
    pushed = back_ps is None or back_ps > limit
    implied = (f"slipcq {implied_ps:.3f} ps" if implied_ps is not None
               else f"slipcq clock-to-Q {implied_missing}")
    return Result(name, within and pushed,
                  f"{shown(at_ps)} at {offset_ps:.3f} ps, {implied} (both "
                  f"at most {limit:.3f} + {slack_ps:g} ps, {PUSHOUT_RATIO:.2f} x second "
                  f"{reference} {reference_ps:.3f} ps), {shown(back_ps)} at "
                  f"{offset_ps - BACK_PS:.3f} ps (must miss or exceed {limit:.3f} ps)"
                  f"{flag_note(flagged)}")


def stays_captured(end_v, rail, share=CAPTURED_SHARE):
    return abs(end_v - rail) <= share * VDD


def search_failed(result, values, search):
    """Fails a result whose search slipcq itself reports as failed."""
    name = f"{search}_ok"
    if values.get(name) == 0.0:
        result.passed = False
        result.detail += f", slipcq reports {name} = 0"
    elif name in getattr(values, "garbled", {}):
        result.passed = False
        result.detail += f", {values.garbled[name]}"
    return result


def compare_boundary(name, inside, outside, boundary_ps, flagged=False):
    passed = inside is not None and outside is None
    at_boundary = ("no Q crossing" if inside is None
                   else f"clock-to-Q {inside['clock_to_q_ps']:.3f} ps")
    below = ("no Q crossing" if outside is None
             else f"clock-to-Q {outside['clock_to_q_ps']:.3f} ps")
    return Result(name, passed,
                  f"{at_boundary} at setup {boundary_ps:.3f} ps (must capture), "
                  f"{below} at {boundary_ps - BACK_PS:.3f} ps (must not){flag_note(flagged)}")


def compare_cap(name, measured_ff, rise_ff, fall_ff, limit=CAP_LIMIT):
    expected = 0.5 * (rise_ff + fall_ff)
    if expected <= 0:
        return Result(name, False, f"slipcq mean {expected:.4f} fF is not positive")
    ratio = measured_ff / expected
    passed = abs(ratio - 1.0) <= limit
    return Result(name, passed,
                  f"second {measured_ff:.4f} fF, slipcq mean {expected:.4f} fF "
                  f"(rise {rise_ff:.4f}, fall {fall_ff:.4f}), ratio {ratio:.3f}, "
                  f"limit {limit:.0%}")


def compare_latch_min_dq(name, flat_ps, at_ps, back_ps, setup_ps,
                         tolerance_ps=FLAT_TOLERANCE_PS):
    """at_ps and back_ps are the D-to-Q at the setup and LATCH_BACK_PS
    before it, None without a capture. The first must lie no more than the
    tolerance above the flat D-to-Q and the second must not. A D-to-Q
    below the flat value counts as inside, as in Slipcq's sweep."""
    def within(value):
        return value is not None and value - flat_ps <= tolerance_ps

    def shown(value):
        return ("no capture" if value is None else
                f"{value:.3f} ps ({value - flat_ps:+.3f})")

    return Result(name, within(at_ps) and not within(back_ps),
                  f"flat D-to-Q {flat_ps:.3f} ps, D-to-Q {shown(at_ps)} at setup "
                  f"{setup_ps:.3f} ps (must be at most {tolerance_ps:g} ps above), "
                  f"{shown(back_ps)} at {setup_ps - LATCH_BACK_PS:.3f} ps (must not)")


def compare_latch_hold(name, bracket, written_ps, limit_ps=BACK_PS):
    """bracket is the last (failing, passing) pair of a bisection, and its
    passing end is the second simulation's hold."""
    low, high = bracket
    result = compare_time(name, high, written_ps, limit_ps)
    result.detail += f", last bracket {low:.3f} to {high:.3f} ps"
    return result


def compare_latch_pushout(name, flat_ps, at_ps, back_ps, setup_ps, implied_ps=None,
                          implied_missing=None, slack_ps=PUSHOUT_SLACK_PS):
    """at_ps and back_ps are the D-to-Q at the pushout setup and BACK_PS
    before it, None without a capture. The first must keep within 1.10
    times the flat D-to-Q plus slack_ps, and the second must miss or pass
    that limit. Slipcq's own D-to-Q (implied_ps) must keep within it too
    where it is reported, and one not printed (implied_missing, the
    reason) fails the check."""
    def shown(value):
        return "no capture" if value is None else f"D-to-Q {value:.3f} ps"

    limit = PUSHOUT_RATIO * flat_ps
    within = at_ps is not None and at_ps <= limit + slack_ps
    implied = ""
    if implied_missing is not None:
        within = False
        implied = f", slipcq D-to-Q {implied_missing}"
    elif implied_ps is not None:
        within = within and implied_ps <= limit + slack_ps
        implied = f", slipcq {implied_ps:.3f} ps"
    pushed = back_ps is None or back_ps > limit
    return Result(name, within and pushed,
                  f"{shown(at_ps)} at setup {setup_ps:.3f} ps{implied} (at most {limit:.3f} + "
                  f"{slack_ps:g} ps, {PUSHOUT_RATIO:.2f} x second flat D-to-Q {flat_ps:.3f} ps), "
                  f"{shown(back_ps)} at {setup_ps - BACK_PS:.3f} ps (must miss or exceed "
                  f"{limit:.3f} ps)")


def compare_latch_implied(name, second_ps, slipcq_ps, where, limit_ps=TIME_LIMIT_PS,
                          flagged=False):
    """D-to-Q of the plain deck and Slipcq's at the same offset, each None
    where its capture failed. Both must miss the capture, or lie within the
    limit of each other."""
    if second_ps is not None and slipcq_ps is not None:
        result = compare_time(name, second_ps, slipcq_ps, limit_ps)
        result.detail += f", at {where}{flag_note(flagged)}"
        return result

    second = "no capture" if second_ps is None else f"{second_ps:.3f} ps"
    slipcq = "none" if slipcq_ps is None else f"{slipcq_ps:.3f} ps"
    return Result(name, second_ps is None and slipcq_ps is None,
                  f"second {second}, slipcq {slipcq}, at {where}{flag_note(flagged)}")


def bracketed_root(passes, written_ps, half_ps=BRACKET_PS, resolution_ps=RESOLUTION_PS):
    """Least offset in ps at which passes(offset) holds, by bisection from a
    bracket half_ps either side of the written value. Both ends are run and
    must disagree, the earlier end failing. Gives the last bracket as
    (failing end, passing end)."""
    low, high = written_ps - half_ps, written_ps + half_ps
    low_passes, high_passes = passes(low), passes(high)
    if low_passes or not high_passes:
        words = {True: "passes", False: "fails"}
        raise RootError(f"{words[low_passes]} at {low:.3f} ps and {words[high_passes]} at "
                        f"{high:.3f} ps, {half_ps:g} ps either side of the written "
                        f"{written_ps:.3f} ps")
    while high - low > resolution_ps:
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return low, high


def trapezoid_average(points):
    if len(points) < 2:
        raise SimError("capacitance average needs two bias points")
    area = 0.0
    for (v0, c0), (v1, c1) in zip(points, points[1:]):
        if v1 <= v0:
            raise SimError("capacitance biases are not increasing")
        area += 0.5 * (c0 + c1) * (v1 - v0)
    return area / (points[-1][0] - points[0][0])


# ----------------------------------------------------------------------------
# Bench timeline
# ----------------------------------------------------------------------------
def ramp_of(slew_ns):
    return slew_ns / SLEW_SPAN


def stop_time(stop_ns, step_ns=STEP_NS):
    # A stop time on a whole multiple of the maximum step can end in
    # 'timestep too small' (ngspice 45), so it is moved half a step past one.
    return (math.ceil(stop_ns / step_ns - 1e-9) + 0.5) * step_ns


class Bench:
    """Clock and data source points in ns. Ramps are given relative to the
    test edge's 50 % point and placed so that the preparatory clock rise
    starts at PREP_START."""

    def __init__(self, clock_slew_ns, initial, ramps, end_ns, high_ns=HIGH_GAP_NS,
                 step_ns=STEP_NS):
        fast = ramp_of(FAST_SLEW_NS)
        clock_ramp = ramp_of(clock_slew_ns)
        ramps = sorted(ramps)

        fall_end = -clock_ramp / 2 - SETTLE_NS
        fall_start = fall_end - fast
        first_data = min(centre - ramp / 2 for centre, ramp, _ in ramps)
        prep_end = min(fall_start - high_ns, first_data - SETTLE_NS)
        prep_start = prep_end - fast
        shift = PREP_START - prep_start

        self.test_edge = shift
        self.test_start = shift - clock_ramp / 2
        edges = [(prep_start, 0.0), (prep_end, VDD), (fall_start, VDD),
                 (fall_end, 0.0), (-clock_ramp / 2, 0.0), (clock_ramp / 2, VDD)]
        self.clock = [(0.0, 0.0)] + [(t + shift, v) for t, v in edges]

        self.data = [(0.0, initial)]
        self.data_edges = []
        level = initial
        for centre, ramp, target in ramps:
            start = centre - ramp / 2 + shift
            if start <= self.data[-1][0]:
                raise BenchError("data ramps overlap or start before time zero")
            self.data += [(start, level), (start + ramp, target)]
            self.data_edges.append(centre + shift)
            level = target

        # The run may stop inside a slow clock ramp (3 Tccq can be shorter
        # than half of it), but never before the last data edge settles.
        self.end = end_ns + shift
        self.stop = stop_time(self.end, step_ns)
        for points in (self.clock, self.data):
            times = [t for t, _ in points]
            if any(b <= a for a, b in zip(times, times[1:])):
                raise BenchError("source times are not increasing")
        if self.data[-1][0] >= self.end:
            raise BenchError("the last data ramp ends after the observation window")


def pwl(points):
    return " ".join(f"{t:.6f}n {v:g}" for t, v in points)


def ns(value):
    return f"{value:.6f}n"


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def old_level(edge):
    return 0.0 if edge == "rise" else VDD


def new_level(edge):
    return VDD if edge == "rise" else 0.0


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def template(name):
    path = HERE / name
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read deck template: {error}")


def fill(text, fields):
    try:
        deck = text.format(**fields)
    except (KeyError, IndexError, ValueError) as error:
        raise BenchError(f"deck template placeholder not filled: {error}")
    return deck


def common_fields(pdk_root, cell):
    return {
        "models": MODELS,
        "netlist": str(Path(pdk_root) / NETLIST),
        "temp": TEMP,
        "vdd": f"{VDD:g}",
        "half": f"{HALF:g}",
        "side": cell.side_sources(),
        "dut": cell.dut(),
        "loads": cell.loads(LOAD_FF),
        "step": ns(STEP_NS),
    }


def capture_deck(pdk_root, cell, edge, data_slew, clock_slew, setup_ns, end_ns):
    """end_ns counts from the test edge, or from a data edge that comes later."""
    ramp = ramp_of(data_slew)
    end = max(0.0, -setup_ns) + end_ns
    bench = Bench(clock_slew, old_level(edge), [(-setup_ns, ramp, new_level(edge))], end)
    fields = common_fields(pdk_root, cell)
    fields.update(clock=pwl(bench.clock), data=pwl(bench.data), stop=ns(bench.stop),
                  data_cross=edge, q_cross=cell.q_edge(edge),
                  test_start=ns(bench.test_start), window_end=ns(bench.end))
    return fill(template("capture.sp"), fields), bench


def glitch_deck(pdk_root, cell, edge, data_slew, clock_slew, hold_ns, tccq_ns):
    ramp = ramp_of(data_slew)
    end = max(0.0, hold_ns) + AFTER_NS + 3 * tccq_ns
    bench = Bench(clock_slew, old_level(edge), [(hold_ns, ramp, new_level(edge))], end)
    fields = common_fields(pdk_root, cell)
    fields.update(clock=pwl(bench.clock), data=pwl(bench.data), stop=ns(bench.stop),
                  data_cross=edge, window_start=ns(bench.test_start),
                  window_end=ns(bench.end))
    return fill(template("glitch.sp"), fields), bench


def pulse_deck(pdk_root, cell, edge, data_slew, clock_slew, hold_ns, tccq_ns, wave):
    # The captured level arrives ahead of the test edge or of a late edge
    # that comes first, so a negative hold still gives a pulse.
    ramp = ramp_of(data_slew)
    end = max(0.0, hold_ns) + AFTER_NS + 3 * tccq_ns
    ramps = [(min(0.0, hold_ns) - (TCCQ_SETUP + ramp), ramp, old_level(edge)),
             (hold_ns, ramp, new_level(edge))]
    bench = Bench(clock_slew, new_level(edge), ramps, end)
    fields = common_fields(pdk_root, cell)
    fields.update(clock=pwl(bench.clock), data=pwl(bench.data), stop=ns(bench.stop),
                  data_cross=edge, q_cross=opposite(cell.q_edge(edge)),
                  test_start=ns(bench.test_start), wave=wave)
    return fill(template("pulse.sp"), fields), bench


def cap_biases():
    count = round(VDD / CAP_BIAS_STEP)
    return [round(k * CAP_BIAS_STEP, 6) for k in range(count + 1)]


def cap_deck(pdk_root, cell):
    fields = common_fields(pdk_root, cell)
    fields.update(biases=" ".join(f"{bias:g}" for bias in cap_biases()),
                  frequency=f"{CAP_FREQUENCY:g}")
    return fill(template("ac_cap.sp"), fields)


def delay_step_ns(load_pf):
    return min(max(load_pf * DELAY_STEP_NS, LEAST_STEP_NS), STEP_NS)


def delay_deck(pdk_root, cell, output, edge, slew, load_pf, other_pf):
    """edge is the output's edge, and every other output carries other_pf.
    The preparatory capture is held longer by the loads' settling time, and
    the data edge uses the fastest ramp, as in Slipcq's delay bench."""
    data_edge = opposite(edge) if cell.inverted(output) else edge
    fast = ramp_of(FAST_SLEW_NS)
    settle = max(load_pf, other_pf) * OUTPUT_SETTLE_NS
    end = AFTER_NS + ramp_of(slew) / 2 + DELAY_WAIT_NS + settle
    step = delay_step_ns(load_pf)
    bench = Bench(slew, old_level(data_edge), [(-(SETTLE_NS + fast), fast, new_level(data_edge))],
                  end, high_ns=HIGH_GAP_NS + settle, step_ns=step)

    loads = {name: (load_pf if name == output else other_pf) * 1e3 for name in cell.outputs}
    first, second = (SLEW_LOWER, SLEW_UPPER) if edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
    fields = common_fields(pdk_root, cell)
    fields.update(loads=cell.loads(loads), step=ns(step), clock=pwl(bench.clock),
                  data=pwl(bench.data), stop=ns(bench.stop), data_cross=data_edge,
                  output=cell.node(output), out_cross=edge, test_start=ns(bench.test_start),
                  first=f"{first * VDD:g}", second=f"{second * VDD:g}")
    return fill(template("delay.sp"), fields), bench


class AsyncBench:
    """Source points in ns of a clear or preset run: a fast store of the
    output's old level, the clock left idle at clock_level, the data pin
    moved to data_level, and then the asserting edge with the index ramp."""

    def __init__(self, arc, clock_level, data_level, slew_ns, settle_ns, step_ns):
        fast = ramp_of(FAST_SLEW_NS)
        rise = PREP_START
        high_end = rise + fast + HIGH_GAP_NS + settle_ns
        self.clock = [(0.0, 0.0), (rise, 0.0), (rise + fast, VDD)]
        quiet = high_end
        if clock_level == 0:
            self.clock += [(high_end, VDD), (high_end + fast, 0.0)]
            quiet = high_end + fast

        stored = VDD if arc.stored else 0.0
        self.data = [(0.0, stored)]
        if data_level != arc.stored:
            move = quiet + SETTLE_NS
            self.data += [(move, stored), (move + fast, VDD if data_level else 0.0)]
            quiet = move + fast

        ramp = ramp_of(slew_ns)
        idle = 0.0 if arc.asserted_high else VDD
        self.test_start = quiet + SETTLE_NS
        self.test_edge = self.test_start + ramp / 2
        self.asserted = [(0.0, idle), (self.test_start, idle),
                         (self.test_start + ramp, VDD - idle)]
        self.clock_level = VDD if clock_level else 0.0
        self.data_level = VDD if data_level else 0.0
        self.end = self.test_edge + ramp / 2 + AFTER_NS + DELAY_WAIT_NS + settle_ns
        self.stop = stop_time(self.end, step_ns)

        # Sources hold their last level, so each ends with a point at the stop
        for points in (self.clock, self.data, self.asserted):
            points.append((self.stop, points[-1][1]))
            times = [t for t, _ in points]
            if any(b <= a for a, b in zip(times, times[1:])):
                raise BenchError("source times are not increasing")


def async_deck(pdk_root, cell, arc, clock_level, data_level, slew, load_pf, other_pf):
    """Every output but the arc's carries other_pf."""
    settle = max(load_pf, other_pf) * OUTPUT_SETTLE_NS
    step = delay_step_ns(load_pf)
    bench = AsyncBench(arc, clock_level, data_level, slew, settle, step)
    loads = {name: (load_pf if name == arc.output else other_pf) * 1e3 for name in cell.outputs}
    edge = arc.edge
    first, second = (SLEW_LOWER, SLEW_UPPER) if edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
    fields = common_fields(pdk_root, cell)
    fields.update(loads=cell.loads(loads), step=ns(step), clock=pwl(bench.clock),
                  data=pwl(bench.data), asserted=pwl(bench.asserted), pin=cell.node(arc.pin),
                  pin_cross="rise" if arc.asserted_high else "fall", stop=ns(bench.stop),
                  output=cell.node(arc.output), out_cross=edge, test_start=ns(bench.test_start),
                  first=f"{first * VDD:g}", second=f"{second * VDD:g}")
    return fill(template("async.sp"), fields), bench


# ----------------------------------------------------------------------------
# Latch benches
# ----------------------------------------------------------------------------
class LatchBench:
    """Enable and data source points in ns of a latch run. The enable opens
    once with the fastest ramp, a settle time ahead of the first data ramp
    and of the closing ramp, so that Q takes D's old level, and its closing
    edge with the index ramp is the test edge. Ramps are given relative to
    the closing edge's 50 % point, and the opening starts at PREP_START."""

    def __init__(self, gate_slew_ns, initial, ramps, observe_ns, step_ns=STEP_NS):
        fast = ramp_of(FAST_SLEW_NS)
        gate_ramp = ramp_of(gate_slew_ns)
        ramps = sorted(ramps)

        test_start = -gate_ramp / 2
        open_end = min([test_start - SETTLE_NS] +
                       [centre - ramp / 2 - SETTLE_NS for centre, ramp, _ in ramps])
        open_start = open_end - fast
        shift = PREP_START - open_start

        self.test_edge = shift
        self.test_start = shift + test_start
        self.gate = [(0.0, 0.0), (open_start + shift, 0.0), (open_end + shift, VDD),
                     (test_start + shift, VDD), (gate_ramp / 2 + shift, 0.0)]

        self.data = [(0.0, initial)]
        self.data_edges = []
        level = initial
        for centre, ramp, target in ramps:
            start = centre - ramp / 2 + shift
            if start <= self.data[-1][0]:
                raise BenchError("data ramps overlap or start before time zero")
            self.data += [(start, level), (start + ramp, target)]
            self.data_edges.append(centre + shift)
            level = target

        # An open latch passes D to Q ahead of the closing edge, so Q is
        # watched from the first data ramp where that comes first
        first_data = self.data[1][0] if len(self.data) > 1 else self.test_start
        self.watch = min(self.test_start, first_data)
        last = max([0.0] + [centre for centre, _, _ in ramps])
        self.end = shift + last + observe_ns
        self.stop = stop_time(self.end, step_ns)
        for points in (self.gate, self.data):
            times = [t for t, _ in points]
            if any(b <= a for a, b in zip(times, times[1:])):
                raise BenchError("source times are not increasing")
        if self.data[-1][0] >= self.end:
            raise BenchError("the last data ramp ends after the observation window")


def latch_fields(pdk_root, cell, bench, data_cross):
    fields = common_fields(pdk_root, cell)
    fields.update(gate=pwl(bench.gate), data=pwl(bench.data), stop=ns(bench.stop),
                  data_cross=data_cross, watch=ns(bench.watch), window_end=ns(bench.end))
    return fields


def latch_capture_deck(pdk_root, cell, edge, data_slew, gate_slew, setup_ns, observe_ns):
    """observe_ns counts from the closing edge, or from a data edge that
    comes later."""
    ramp = ramp_of(data_slew)
    bench = LatchBench(gate_slew, old_level(edge), [(-setup_ns, ramp, new_level(edge))],
                       observe_ns)
    fields = latch_fields(pdk_root, cell, bench, edge)
    fields.update(q_cross=cell.q_edge(edge))
    return fill(template("latch_capture.sp"), fields), bench


def latch_glitch_deck(pdk_root, cell, edge, data_slew, gate_slew, hold_ns, flat_ns):
    ramp = ramp_of(data_slew)
    bench = LatchBench(gate_slew, old_level(edge), [(hold_ns, ramp, new_level(edge))],
                       AFTER_NS + 3 * flat_ns)
    return fill(template("latch_glitch.sp"), latch_fields(pdk_root, cell, bench, edge)), bench


def latch_pulse_deck(pdk_root, cell, edge, data_slew, gate_slew, hold_ns, flat_ns, wave):
    # D takes the stored level a settle time and one ramp ahead of the
    # closing edge, or of a late edge that comes first
    ramp = ramp_of(data_slew)
    ramps = [(min(0.0, hold_ns) - (SETTLE_NS + ramp), ramp, old_level(edge)),
             (hold_ns, ramp, new_level(edge))]
    bench = LatchBench(gate_slew, new_level(edge), ramps, AFTER_NS + 3 * flat_ns)
    fields = latch_fields(pdk_root, cell, bench, edge)
    fields.update(wave=wave, first_cross=opposite(edge), q_cross=opposite(cell.q_edge(edge)))
    return fill(template("latch_pulse.sp"), fields), bench


LOAD_INDEX_RE = re.compile(r'index_2\s*\(\s*"([^"]*)"')
CAP_VARIABLE_RE = re.compile(r"variable_2\s*:\s*total_output_net_capacitance\s*;")


def least_load_pf(pdk_root, corner=CORNER):
    """First load of the corner's delay template, from the kit's Liberty
    header, which Slipcq gives every other output in one of its runs."""
    try:
        with open(corner, "rb") as handle:
            settings = tomllib.load(handle)
        name = settings["delay_template"]
        text = Path(settings["liberty"].replace("$PDK_ROOT", str(pdk_root))).read_text()
    except (OSError, KeyError, AttributeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"no delay template: {error!r}")
    match = re.search(r"lu_table_template\s*\(\s*" + re.escape(name) + r"\s*\)\s*\{([^}]*)\}",
                      text)
    if not match or not CAP_VARIABLE_RE.search(match.group(1)):
        raise BenchError(f"no template {name} with a load axis in the kit's Liberty")
    index = LOAD_INDEX_RE.search(match.group(1))
    try:
        least = float(index.group(1).split(",")[0])
    except (AttributeError, ValueError):
        raise BenchError(f"template {name} has no readable load index")
    if not (math.isfinite(least) and least > 0):
        raise BenchError(f"template {name} starts at a load of {least} pF")
    return least


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Runner:
    def __init__(self, work, pdk_root, ngspice, cell=None):
        self.work = Path(work)
        self.pdk_root = pdk_root
        self.ngspice = ngspice
        self.cell = cell

    def prepare(self):
        spiceinit = Path(self.pdk_root) / SPICEINIT
        if not spiceinit.is_file():
            raise SimError(f"kit spiceinit not found under PDK_ROOT ({spiceinit.name})")
        if shutil.which(self.ngspice) is None:
            raise SimError(f"ngspice not found ({self.ngspice})")
        self.work.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spiceinit, self.work / ".spiceinit")
        with open(self.work / ".spiceinit", "a") as handle:
            handle.write(ONE_THREAD)

    def run(self, tag, deck, optional=()):
        deck_path = self.work / f"{tag}.sp"
        log_path = self.work / f"{tag}.log"
        deck_path.write_text(deck)
        # The machine's own PDK setting breaks the kit's spiceinit, and .meas
        # prints five digits unless told otherwise.
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(self.pdk_root),
                           OMP_NUM_THREADS="1", NGSPICE_MEAS_PRECISION="12")
        try:
            done = subprocess.run([self.ngspice, "-b", deck_path.name], cwd=self.work,
                                  env=environment, capture_output=True, text=True)
        except OSError as error:
            raise SimError(f"{tag}: ngspice did not start: {error}")
        text = done.stdout + done.stderr
        log_path.write_text(text)
        if done.returncode != 0:
            raise SimError(f"{tag}: ngspice exit status {done.returncode} (see {log_path.name})")
        try:
            check_log(text, optional)
        except SimError as error:
            raise SimError(f"{tag}: {error}")
        return text

    def measure(self, tag, deck, names, optional=()):
        text = self.run(tag, deck, optional)
        try:
            return parse_measures(text, names, optional)
        except SimError as error:
            raise SimError(f"{tag}: {error}")


def check_plan(tag, measured_ns, planned_ns):
    if abs(measured_ns - planned_ns) * 1e3 > PLAN_LIMIT_PS:
        raise BenchError(f"{tag}: source crossing at {measured_ns:.6f} ns, "
                         f"planned {planned_ns:.6f} ns")


def capture_run(runner, tag, edge, data_slew, clock_slew, setup_ns, end_ns, may_miss=False):
    """Clock-to-Q and D-to-Q in ps. With may_miss, a run without a capture
    gives None in place of a failure."""
    deck, bench = capture_deck(runner.pdk_root, runner.cell, edge, data_slew, clock_slew,
                               setup_ns, end_ns)
    optional = ("t_q",) if may_miss else ()
    found = runner.measure(tag, deck, ("t_clock", "t_data", "t_q", "q_end"), optional)
    return capture_outcome(tag, runner.cell.q_edge(edge), bench, found, may_miss)


def capture_outcome(tag, edge, bench, found, may_miss=False):
    """found holds the measures in seconds and volts, t_q None where Q did
    not cross. edge is Q's edge."""
    check_plan(tag, found["t_clock"] * 1e9, bench.test_edge)
    check_plan(tag, found["t_data"] * 1e9, bench.data_edges[0])
    if found["t_q"] is None:
        return None

    # Q that crosses and falls back has not captured
    if not stays_captured(found["q_end"], new_level(edge)):
        if may_miss:
            return None
        raise SimError(f"{tag}: Q crosses {HALF:g} V but ends at {found['q_end']:.4f} V, "
                       f"more than {CAPTURED_SHARE:.0%} of VDD from the captured rail")
    clock_ns, data_ns, q_ns = (found[name] * 1e9 for name in ("t_clock", "t_data", "t_q"))
    return {"clock_to_q_ps": (q_ns - clock_ns) * 1e3, "d_to_q_ps": (q_ns - data_ns) * 1e3}


def excursion(q_max, q_min, rail):
    return max(abs(q_max - rail), abs(q_min - rail))


def glitch_run(runner, tag, edge, data_slew, clock_slew, hold_ns, tccq_ns):
    deck, bench = glitch_deck(runner.pdk_root, runner.cell, edge, data_slew, clock_slew,
                              hold_ns, tccq_ns)
    found = runner.measure(tag, deck, ("t_clock", "t_data", "q_max", "q_min"))
    check_plan(tag, found["t_clock"] * 1e9, bench.test_edge)
    check_plan(tag, found["t_data"] * 1e9, bench.data_edges[0])
    return excursion(found["q_max"], found["q_min"], old_level(runner.cell.q_edge(edge)))


def fresh_wave(runner, tag):
    """Path of a run's Q samples, with any file of an earlier run removed."""
    wave_path = runner.work / f"{tag}.wave"
    if wave_path.exists():
        wave_path.unlink()
    return wave_path


def wave_samples(tag, wave_path):
    """Q samples of a finished run, in ns and volts."""
    try:
        text = wave_path.read_text()
    except OSError as error:
        raise SimError(f"{tag}: no Q samples: {error}")
    return [(time * 1e9, value) for time, value in parse_wave(text, wave_path.name)]


def pulse_capture(tag, samples, rail, start_ns, bench, enter_ns, t_q, t_from):
    """Q's settling into the band around 'rail' from start_ns, which it must
    enter enter_ns before the window end as Slipcq requires, and the delay in
    ps from t_from to Q's crossing, None where Q crosses and falls back or
    never crosses. t_q and t_from are in seconds."""
    try:
        settled = settle(samples, rail, start_ns, bench.end, bench.test_edge,
                         enter_by=bench.end - enter_ns)
        end_v = value_at(samples, bench.end)
    except SimError as error:
        raise SimError(f"{tag}: {error}")
    if t_q is None or not stays_captured(end_v, rail):
        return settled, None
    return settled, (t_q - t_from) * 1e12


def pulse_run(runner, tag, edge, data_slew, clock_slew, hold_ns, tccq_ns):
    """Clock-to-Q in ps (None without a capture) and Q's settling into the
    band around the captured rail."""
    wave_path = fresh_wave(runner, tag)
    deck, bench = pulse_deck(runner.pdk_root, runner.cell, edge, data_slew, clock_slew,
                             hold_ns, tccq_ns, wave_path.name)
    found = runner.measure(tag, deck, ("t_clock", "t_late", "t_q"), ("t_q",))
    samples = wave_samples(tag, wave_path)
    return pulse_outcome(tag, runner.cell.q_edge(edge), bench, found, samples, tccq_ns)


def pulse_outcome(tag, edge, bench, found, samples, tccq_ns):
    """found holds the measures in seconds, samples Q in ns and volts. edge
    is Q's edge at the late data edge."""
    check_plan(tag, found["t_clock"] * 1e9, bench.test_edge)
    check_plan(tag, found["t_late"] * 1e9, bench.data_edges[1])
    settled, clock_to_q = pulse_capture(tag, samples, old_level(edge), bench.test_start, bench,
                                        tccq_ns, found["t_q"], found["t_clock"])
    return {"clock_to_q_ps": clock_to_q, "settled": settled}


def tccq_run(runner, tag, edge, data_slew, clock_slew):
    setup = TCCQ_SETUP + ramp_of(data_slew)
    end = AFTER_NS + TCCQ_WAIT_NS + ramp_of(clock_slew) / 2
    return capture_run(runner, tag, edge, data_slew, clock_slew, setup, end)["clock_to_q_ps"]


def check_start(tag, q_start, rail):
    if abs(q_start - rail) > SETTLED_SHARE * VDD:
        raise SimError(f"{tag}: Q at {q_start:.4f} V when it is first watched, not settled "
                       f"on its {rail:g} V rail")


def latch_capture_run(runner, tag, edge, data_slew, gate_slew, setup_ns, observe_ns):
    """D-to-Q in ps, None without a capture."""
    deck, bench = latch_capture_deck(runner.pdk_root, runner.cell, edge, data_slew, gate_slew,
                                     setup_ns, observe_ns)
    found = runner.measure(tag, deck, ("t_gate", "t_data", "q_start", "t_q", "q_end"), ("t_q",))
    return latch_capture_outcome(tag, runner.cell.q_edge(edge), bench, found)


def latch_capture_outcome(tag, edge, bench, found):
    """found holds the measures in seconds and volts, t_q None where Q did
    not cross. edge is Q's edge."""
    check_plan(tag, found["t_gate"] * 1e9, bench.test_edge)
    check_plan(tag, found["t_data"] * 1e9, bench.data_edges[0])
    check_start(tag, found["q_start"], old_level(edge))
    if found["t_q"] is None or not stays_captured(found["q_end"], new_level(edge)):
        return None
    return (found["t_q"] - found["t_data"]) * 1e12


def flat_run(runner, tag, edge, data_slew, gate_slew):
    """Transparent D-to-Q in ps, with D in the middle of the open phase."""
    setup = SETTLE_NS + ramp_of(data_slew)
    observe = AFTER_NS + TCCQ_WAIT_NS + ramp_of(gate_slew) / 2
    d_to_q = latch_capture_run(runner, tag, edge, data_slew, gate_slew, setup, observe)
    if d_to_q is None:
        raise SimError(f"{tag}: no capture with D {setup * 1e3:.1f} ps ahead of the closing edge")
    return d_to_q


def latch_glitch_run(runner, tag, edge, data_slew, gate_slew, hold_ns, flat_ns):
    """Q's largest distance from the stored rail, in V."""
    deck, bench = latch_glitch_deck(runner.pdk_root, runner.cell, edge, data_slew, gate_slew,
                                    hold_ns, flat_ns)
    found = runner.measure(tag, deck, ("t_gate", "t_data", "q_start", "q_max", "q_min"))
    return latch_glitch_outcome(tag, runner.cell.q_edge(edge), bench, found)


def latch_glitch_outcome(tag, edge, bench, found):
    """edge is Q's edge at the late data edge."""
    check_plan(tag, found["t_gate"] * 1e9, bench.test_edge)
    check_plan(tag, found["t_data"] * 1e9, bench.data_edges[0])
    rail = old_level(edge)
    check_start(tag, found["q_start"], rail)
    return excursion(found["q_max"], found["q_min"], rail)


def latch_pulse_run(runner, tag, edge, data_slew, gate_slew, hold_ns, flat_ns):
    """Q's settling into the band around the stored rail, Q starting from
    the other level, and the D-to-Q in ps of the first D edge (None without
    a capture)."""
    wave_path = fresh_wave(runner, tag)
    deck, bench = latch_pulse_deck(runner.pdk_root, runner.cell, edge, data_slew, gate_slew,
                                   hold_ns, flat_ns, wave_path.name)
    found = runner.measure(tag, deck, ("t_gate", "t_first", "t_late", "q_start", "t_q"),
                           ("t_q",))
    samples = wave_samples(tag, wave_path)
    return latch_pulse_outcome(tag, runner.cell.q_edge(edge), bench, found, samples, flat_ns)


def latch_pulse_outcome(tag, edge, bench, found, samples, flat_ns):
    """found holds the measures in seconds and volts, t_q None where Q did
    not cross, and samples Q in ns and volts. edge is Q's edge at the late
    data edge."""
    check_plan(tag, found["t_gate"] * 1e9, bench.test_edge)
    check_plan(tag, found["t_first"] * 1e9, bench.data_edges[0])
    check_plan(tag, found["t_late"] * 1e9, bench.data_edges[1])
    check_start(tag, found["q_start"], new_level(edge))
    settled, d_to_q = pulse_capture(tag, samples, old_level(edge), bench.watch, bench, flat_ns,
                                    found["t_q"], found["t_first"])
    return {"settled": settled, "d_to_q_ps": d_to_q}


def cap_run(runner, tag="cap_D"):
    biases = cap_biases()
    text = runner.run(tag, cap_deck(runner.pdk_root, runner.cell))
    try:
        points = parse_cap_points(text, biases)
    except SimError as error:
        raise SimError(f"{tag}: {error}")
    caps = [(bias, imag / (2 * math.pi * CAP_FREQUENCY) * 1e15) for bias, _, imag in points]
    return caps, trapezoid_average(caps)


def delay_run(runner, tag, output, edge, slew, load_pf, other_pf):
    """Delay and transition in ps of the output's edge."""
    deck, bench = delay_deck(runner.pdk_root, runner.cell, output, edge, slew, load_pf, other_pf)
    found = runner.measure(tag, deck, ("t_clock", "t_data", "v_start", "t_out", "t_first",
                                       "t_second"))
    return delay_outcome(tag, edge, bench, found)


def delay_outcome(tag, edge, bench, found):
    """found holds the measures in seconds and volts."""
    check_plan(tag, found["t_clock"] * 1e9, bench.test_edge)
    check_plan(tag, found["t_data"] * 1e9, bench.data_edges[0])
    if abs(found["v_start"] - old_level(edge)) > SETTLED_SHARE * VDD:
        raise SimError(f"{tag}: output at {found['v_start']:.4f} V when the test ramp starts, "
                       f"not settled on its rail")
    return {"cell_ps": (found["t_out"] - found["t_clock"]) * 1e12,
            "transition_ps": (found["t_second"] - found["t_first"]) * 1e12}


ASYNC_MEASURES = ("t_pin", "v_clock", "v_data", "v_start", "t_out", "t_first", "t_second")


def async_run(runner, tag, arc, clock_level, data_level, slew, load_pf, other_pf):
    """Delay and transition in ps of the arc's output edge."""
    deck, bench = async_deck(runner.pdk_root, runner.cell, arc, clock_level, data_level, slew,
                             load_pf, other_pf)
    found = runner.measure(tag, deck, ASYNC_MEASURES)
    return async_outcome(tag, arc, bench, found)


def async_outcome(tag, arc, bench, found):
    """found holds the measures in seconds and volts."""
    check_plan(tag, found["t_pin"] * 1e9, bench.test_edge)
    for name, level, what in (("v_clock", bench.clock_level, "clock"),
                              ("v_data", bench.data_level, "data pin")):
        if abs(found[name] - level) > SETTLED_SHARE * VDD:
            raise BenchError(f"{tag}: {what} at {found[name]:.4f} V when the test ramp starts, "
                             f"planned {level:g} V")
    if abs(found["v_start"] - old_level(arc.edge)) > SETTLED_SHARE * VDD:
        raise SimError(f"{tag}: output at {found['v_start']:.4f} V when the test ramp starts, "
                       f"not settled on its rail")
    return {"cell_ps": (found["t_out"] - found["t_pin"]) * 1e12,
            "transition_ps": (found["t_second"] - found["t_first"]) * 1e12}


# ----------------------------------------------------------------------------
# Checks of one point
# ----------------------------------------------------------------------------
def outcome_of(future):
    """A deck's result, or the exception that stopped it."""
    try:
        return future.result()
    except CHECK_ERRORS as error:
        return error


# Decks that each check reads
CHECK_DECKS = {
    "boundary":                 ("inside", "outside"),
    "min_dq":                   ("below", "centre", "above"),
    "tpcq":                     ("centre",),
    "hold":                     ("held", "back", "pulse", "pulse_back"),
    "hold_clock_to_q":          ("pulse",),
    "pushout_setup":            ("pushout_setup", "pushout_setup_back"),
    "pushout_setup_clock_to_q": ("pushout_setup",),
    "hold_reference":           ("hold_reference",),
    "pushout_hold":             ("pushout_hold", "pushout_hold_back", "hold_reference"),
    "pushout_hold_clock_to_q":  ("pushout_hold",),
}
CHECK_NAMES = tuple(CHECK_DECKS)

# A point of another cell checks both setups and the glitch hold, with the
# clock-to-Q that their own decks give
CASE_CHECKS = ("min_dq", "tpcq", "hold", "hold_clock_to_q", "pushout_setup",
               "pushout_setup_clock_to_q")


def point_runs(runner, values, tccq_ps, pool, checks=CHECK_NAMES, every_may_miss=False):
    """Submits the decks of one point that the checks read. Gives the
    futures by deck. A deck whose figure Slipcq did not print fails in its
    future. With every_may_miss, a capture deck without a capture gives
    None where it would otherwise fail."""
    edge = values["edge"]
    data_slew = values["data_slew_ns"]
    clock_slew = values["clock_slew_ns"]
    tccq_ns = tccq_ps * 1e-3
    capture_end = AFTER_NS + 3 * tccq_ns
    back_ns = BACK_PS * 1e-3
    step_ns = NEIGHBOUR_PS * 1e-3

    def capture(tag, name, shift_ns=0.0, may_miss=True):
        return lambda: capture_run(runner, f"{edge}_{tag}", edge, data_slew, clock_slew,
                                   figure(values, name) * 1e-3 + shift_ns, capture_end,
                                   may_miss=may_miss or every_may_miss)

    def glitch(tag, shift_ns=0.0):
        return lambda: glitch_run(runner, f"{edge}_{tag}", edge, data_slew, clock_slew,
                                  figure(values, "hold_ps") * 1e-3 + shift_ns, tccq_ns)

    def pulse(tag, name, shift_ns=0.0):
        return lambda: pulse_run(runner, f"{edge}_{tag}", edge, data_slew, clock_slew,
                                 figure(values, name) * 1e-3 + shift_ns, tccq_ns)

    reference_ns = REFERENCE_HOLD_NS + ramp_of(data_slew)
    tasks = {
        "inside":             capture("boundary", "boundary_ps"),
        "outside":            capture("boundary_back", "boundary_ps", -back_ns),
        "below":              capture("setup_below", "setup_ps", -step_ns),
        "centre":             capture("setup", "setup_ps", may_miss=False),
        "above":              capture("setup_above", "setup_ps", step_ns, may_miss=False),
        "held":               glitch("hold"),
        "back":               glitch("hold_back", -back_ns),
        "pulse":              pulse("pulse", "hold_ps"),
        "pulse_back":         pulse("pulse_back", "hold_ps", -back_ns),
        "pushout_setup":      capture("pushout_setup", "pushout_setup_ps"),
        "pushout_setup_back": capture("pushout_setup_back", "pushout_setup_ps", -back_ns),
        "hold_reference":     lambda: pulse_run(runner, f"{edge}_hold_reference", edge,
                                                data_slew, clock_slew, reference_ns, tccq_ns),
        "pushout_hold":       pulse("pushout_hold", "pushout_hold_ps"),
        "pushout_hold_back":  pulse("pushout_hold_back", "pushout_hold_ps", -back_ns),
    }
    needed = {deck for check in checks for deck in CHECK_DECKS[check]}
    return {key: pool.submit(work) for key, work in tasks.items() if key in needed}


def point_checks(values, tccq, outcome, cap, say, checks=CHECK_NAMES, prefix=""):
    """Result lines of one point. tccq is the second simulation's Tccq in ps,
    outcome maps each deck of point_runs to its result and cap is the D
    capacitance run, each possibly the exception that stopped it. Without a
    capacitance run (cap None) the capacitance is not checked."""
    edge = values["edge"]
    results = []

    def label(name):
        return f"{prefix}{name}.{edge}"

    def guarded(name, work):
        try:
            result = work()
        except CHECK_ERRORS as error:
            result = Result(name, False, f"error: {error}")
        say(result.line())
        results.append(result)
        return result

    def cap_check():
        if isinstance(cap, Exception):
            raise cap
        caps, average = cap
        return compare_cap(label("cap_D"), average, figure(values, "cap_D_rise_ff"),
                           figure(values, "cap_D_fall_ff"))

    def tccq_check():
        if isinstance(tccq, Exception):
            raise tccq
        return compare_time(label("tccq"), tccq, figure(values, "tccq_ps"))

    # Tccq first, its value sets every other stop time
    guarded(label("tccq"), tccq_check)
    if isinstance(tccq, Exception):
        for name in checks:
            guarded(label(name), lambda: Result(label(name), False,
                                                "error: no Tccq for the stop time"))
        if cap is not None:
            guarded(label("cap_D"), cap_check)
        return results

    def need(*keys):
        for key in keys:
            if key not in outcome:
                raise SimError(f"deck '{key}' did not run")
            if isinstance(outcome[key], Exception):
                raise outcome[key]
        return [outcome[key] for key in keys]

    def flagged(search):
        return values.get(f"{search}_at_window_end") == 1.0

    def clock_to_q(run):
        return None if run is None else run["clock_to_q_ps"]

    def boundary_check():
        inside, outside = need("inside", "outside")
        return search_failed(compare_boundary(label("boundary"), inside, outside,
                                              figure(values, "boundary_ps")), values, "boundary")

    def min_dq_check():
        below, centre, above = need("below", "centre", "above")
        return search_failed(compare_min_dq(label("min_dq"), below and below["d_to_q_ps"],
                                            centre["d_to_q_ps"], above["d_to_q_ps"],
                                            figure(values, "setup_ps"),
                                            flagged=flagged("setup")),
                             values, "setup")

    def tpcq_check():
        (centre,) = need("centre")
        return compare_time(label("tpcq"), centre["clock_to_q_ps"], figure(values, "tpcq_ps"),
                            flagged=flagged("setup"))

    def hold_check():
        held, back, pulse, pulse_back = need("held", "back", "pulse", "pulse_back")
        return search_failed(compare_hold(label("hold"), held, pulse["settled"], back,
                                          pulse_back["settled"], figure(values, "hold_ps"),
                                          flagged=flagged("hold")), values, "hold")

    def pulse_check():
        (pulse,) = need("pulse")
        return compare_hold_clock_to_q(label("hold_clock_to_q"), pulse["clock_to_q_ps"],
                                       values, flagged=flagged("hold"))

    def implied(name):
        """Slipcq's clock-to-Q at a pushout and, without one, the reason"""
        try:
            return {"implied_ps": figure(values, name)}
        except FigureError as error:
            return {"implied_ps": None, "implied_missing": str(error)}

    def pushout_setup_check():
        at, back = need("pushout_setup", "pushout_setup_back")
        result = compare_pushout(label("pushout_setup"), figure(values, "pushout_setup_ps"),
                                 clock_to_q(at), clock_to_q(back), reference_ps=tccq,
                                 reference="Tccq", flagged=flagged("pushout_setup"),
                                 **implied("pushout_setup_clock_to_q_ps"))
        return search_failed(result, values, "pushout_setup")

    def pushout_setup_clock_to_q_check():
        (at,) = need("pushout_setup")
        setup_ps = figure(values, "pushout_setup_ps")
        return compare_clock_to_q(label("pushout_setup_clock_to_q"), clock_to_q(at),
                                  figure(values, "pushout_setup_clock_to_q_ps"),
                                  f"setup {setup_ps:.3f} ps", flagged("pushout_setup"))

    def reference_check():
        (reference,) = need("hold_reference")
        hold_ps = (REFERENCE_HOLD_NS + ramp_of(values["data_slew_ns"])) * 1e3
        return compare_clock_to_q(label("hold_reference"), reference["clock_to_q_ps"],
                                  figure(values, "hold_reference_ps"), f"hold {hold_ps:.3f} ps")

    def pushout_hold_check():
        at, back, reference = need("pushout_hold", "pushout_hold_back", "hold_reference")
        if reference["clock_to_q_ps"] is None:
            raise SimError("no second hold reference, its pulse does not capture")
        result = compare_pushout(label("pushout_hold"), figure(values, "pushout_hold_ps"),
                                 at["clock_to_q_ps"], back["clock_to_q_ps"],
                                 reference_ps=reference["clock_to_q_ps"],
                                 reference="hold reference", flagged=flagged("pushout_hold"),
                                 **implied("pushout_hold_clock_to_q_ps"))
        return search_failed(result, values, "pushout_hold")

    def pushout_hold_clock_to_q_check():
        (at,) = need("pushout_hold")
        hold_ps = figure(values, "pushout_hold_ps")
        return compare_clock_to_q(label("pushout_hold_clock_to_q"), at["clock_to_q_ps"],
                                  figure(values, "pushout_hold_clock_to_q_ps"),
                                  f"hold {hold_ps:.3f} ps", flagged("pushout_hold"))

    work = {
        "boundary":                 boundary_check,
        "min_dq":                   min_dq_check,
        "tpcq":                     tpcq_check,
        "hold":                     hold_check,
        "hold_clock_to_q":          pulse_check,
        "pushout_setup":            pushout_setup_check,
        "pushout_setup_clock_to_q": pushout_setup_clock_to_q_check,
        "hold_reference":           reference_check,
        "pushout_hold":             pushout_hold_check,
        "pushout_hold_clock_to_q":  pushout_hold_clock_to_q_check,
    }
    for name in checks:
        guarded(label(name), work[name])
    if cap is not None:
        guarded(label("cap_D"), cap_check)
    return results


def show_caps(cap, say):
    if isinstance(cap, Exception):
        return
    caps, average = cap
    shown = [(bias, value) for bias, value in caps
             if any(abs(bias - mark) < 1e-9 for mark in CAP_SHOWN)]
    say("D capacitance by bias: " +
        ", ".join(f"{bias:g} V {value:.4f} fF" for bias, value in shown) +
        f"; peak {max(value for _, value in caps):.4f} fF; "
        f"average over {len(caps)} biases {average:.4f} fF")


# ----------------------------------------------------------------------------
# Checks of one delay
# ----------------------------------------------------------------------------
DELAY_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def compare_delay(name, runs_ps, expected_ps, other_loads_pf, limit_ps=DELAY_LIMIT_PS):
    """Slipcq gives the slowest of its runs with the other outputs at each
    load of other_loads_pf, so the slowest of runs_ps, run by run in the
    same order, is compared."""
    if len(runs_ps) != len(other_loads_pf) or not runs_ps:
        return Result(name, False, f"error: {len(runs_ps)} runs for "
                                   f"{len(other_loads_pf)} loads of the other outputs")
    result = compare_time(name, max(runs_ps), expected_ps, limit_ps)
    if len(runs_ps) > 1:
        result.detail += (", slowest of " + " / ".join(f"{value:.3f}" for value in runs_ps) +
                          " ps with the other outputs at " +
                          " / ".join(f"{load:g}" for load in other_loads_pf) + " pF")
    return result


def delay_checks(figures, output, runs, other_loads_pf, say, prefix=""):
    """Result lines of one output's delays. runs maps each output edge to
    the outcome of its run at each load of other_loads_pf, in that order,
    each possibly the exception that stopped it."""
    results = []
    for edge in EDGES:
        for quantity, key in ((f"cell_{edge}", "cell_ps"), (f"{edge}_transition", "transition_ps")):
            name = f"{prefix}{output}.{quantity}"
            try:
                failed = [run for run in runs[edge] if isinstance(run, Exception)]
                if failed:
                    raise failed[0]
                result = compare_delay(name, [run[key] for run in runs[edge]],
                                       figure(figures, f"{output}_{quantity}_ps"), other_loads_pf)
            except CHECK_ERRORS as error:
                result = Result(name, False, f"error: {error}")
            say(result.line())
            results.append(result)
    return results


def other_loads(cell, load_pf, least_pf):
    """Loads of the other outputs in Slipcq's delay runs: the same load, the
    least load of the template, and none."""
    return (load_pf,) if len(cell.outputs) == 1 else (load_pf, least_pf, 0.0)


# ----------------------------------------------------------------------------
# Checks of written constraints
# ----------------------------------------------------------------------------
# Every state must meet the written value, and the state that sets it must
# sit on its own limit there, so the library holds the larger of the states.
def written_verdict(name, passed, written_ps, shown):
    return Result(name, passed, f"written {written_ps:.3f} ps; " + "; ".join(shown))


def compare_written_min_dq(name, states, written_ps, noise_ps=NOISE_PS):
    """states holds (label, below, centre, above): each state's D-to-Q in ps
    NEIGHBOUR_PS before the written setup, at it and NEIGHBOUR_PS past it,
    None without a capture. No state may have its least D-to-Q past the
    written setup, and one state must have it there. A state that does not
    capture at the written setup or past it fails."""
    def shown(value):
        return "no capture" if value is None else f"{value:.3f}"

    bound = lambda value: math.inf if value is None else value
    lines, here, later = [], [], []
    for label, below, centre, above in states:
        not_later = centre is not None and above is not None and centre <= above + noise_ps
        least = not_later and centre <= bound(below) + noise_ps
        if least:
            here.append(label)
        elif not not_later:
            later.append(label)
        if centre is None or above is None:
            where = "no capture"
        else:
            where = "least here, written" if least else ("least earlier" if not_later else
                                                         "least later")
        lines.append(f"{label} D-to-Q {shown(below)} / {shown(centre)} / {shown(above)} ps "
                     f"({where})")
    lines.append(f"neighbours {NEIGHBOUR_PS:g} ps, noise {noise_ps:g} ps")
    return written_verdict(name, bool(here) and not later, written_ps, lines)


def compare_written_pushout(name, states, written_ps, slack_ps=PUSHOUT_SLACK_PS):
    """states holds (label, at, back, tccq): each state's clock-to-Q in ps
    at the written setup and BACK_PS before it (None without a capture) and
    its own Tccq. Every state must keep within the pushout limit at the
    written setup, and one state must miss or exceed it BACK_PS earlier."""
    def shown(value):
        return "no capture" if value is None else f"{value:.3f} ps"

    lines, within, pushed = [], True, []
    for label, at, back, tccq in states:
        limit = PUSHOUT_RATIO * tccq
        meets = at is not None and at <= limit + slack_ps
        misses = back is None or back > limit
        within = within and meets
        if misses:
            pushed.append(label)
        where = ("past the limit" if not meets else "pushed out earlier, written" if misses
                 else "within earlier too")
        lines.append(f"{label} clock-to-Q {shown(at)} (at most {limit:.3f} + {slack_ps:g} ps, "
                     f"{PUSHOUT_RATIO:.2f} x Tccq {tccq:.3f} ps), {shown(back)} "
                     f"{BACK_PS:g} ps earlier ({where})")
    return written_verdict(name, within and bool(pushed), written_ps, lines)


def compare_written_hold(name, states, written_ps, limit_v=GLITCH_SHARE * VDD):
    """states holds (label, held, other, held_back, other_back) as in
    compare_hold. Every state must be undisturbed at the written hold, and
    one state disturbed BACK_PS earlier."""
    lines, undisturbed, disturbed = [], True, []
    for label, held, other, held_back, other_back in states:
        fine = held < limit_v and not other.disturbed(limit_v)
        back = held_back >= limit_v or other_back.disturbed(limit_v)
        undisturbed = undisturbed and fine
        if back:
            disturbed.append(label)
        where = ("disturbed at the hold" if not fine else "disturbed earlier, written" if back
                 else "undisturbed earlier too")
        lines.append(f"{label} Q held {held * 1e3:.2f} mV, Q from the other level "
                     f"{other.shown()}, {BACK_PS:g} ps earlier Q held {held_back * 1e3:.2f} mV, "
                     f"Q from the other level {other_back.shown()} ({where})")
    lines.append(f"band {limit_v * 1e3:.0f} mV")
    return written_verdict(name, undisturbed and bool(disturbed), written_ps, lines)


# ----------------------------------------------------------------------------
# Checks of clear and preset delays
# ----------------------------------------------------------------------------
SLOWEST_RE = re.compile(r"^\s*([A-Za-z_]\w*)_slowest_state\s*=\s*CLK=([01]) data=([01])\s*$")


def async_figures(output, name, tag, arc):
    """Figures of a 'slipcq delay --related' run of one output, its slowest
    state as (clock level, data level) or None, and its result."""
    if isinstance(output, Exception):
        return Figures(), None, slipcq_result(name, [str(output)], "")
    text, status = output
    source = f"{tag}.txt"
    kept, states, problems = [], [], []
    for number, line in value_lines(text):
        if "_slowest_state" not in line:
            kept.append(line)
            continue
        match = SLOWEST_RE.match(line)
        if not match or match.group(1) != arc.output:
            problems.append(f"{source}:{number}: unparsed line '{line}'")
            continue
        states.append((int(match.group(2)), int(match.group(3))))
    figures, more = parse_output("\n".join(kept), source)
    problems = ([status] if status else []) + problems + more
    names = [f"{arc.output}_cell_{arc.edge}_ps", f"{arc.output}_{arc.edge}_transition_ps"]
    problems += missing_names(figures, names, source)
    extra = sorted(set(figures) - set(names))
    if extra:
        problems.append(f"{source}: other figures {', '.join(extra)}")
    if len(states) != 1:
        problems.append(f"{source}: {len(states)} slowest states of {arc.output}, one is needed")
    state = states[0] if len(states) == 1 else None
    return figures, state, slipcq_result(name, problems, f"{len(names)} figures, "
                                                         f"slowest state {shown_state(state)}")


def shown_state(state):
    return "none" if state is None else f"CLK={state[0]} data={state[1]}"


def async_checks(figures, arc, state, runs, other_loads_pf, say, prefix=""):
    """Result lines of one clear or preset arc. runs holds the outcome of
    each run in Slipcq's slowest state, one per load of other_loads_pf, each
    possibly the exception that stopped it, or an exception for all."""
    results = []
    for quantity, key in ((f"cell_{arc.edge}", "cell_ps"), (f"{arc.edge}_transition",
                                                            "transition_ps")):
        name = f"{prefix}{arc.pin}.{arc.output}.{quantity}"
        try:
            if isinstance(runs, Exception):
                raise runs
            failed = [run for run in runs if isinstance(run, Exception)]
            if failed:
                raise failed[0]
            result = compare_delay(name, [run[key] for run in runs],
                                   figure(figures, f"{arc.output}_{quantity}_ps"), other_loads_pf)
            result.detail += f", {arc.timing_type} in {shown_state(state)}"
        except CHECK_ERRORS as error:
            result = Result(name, False, f"error: {error}")
        say(result.line())
        results.append(result)
    return results


# ----------------------------------------------------------------------------
# Slipcq runs
# ----------------------------------------------------------------------------
def parse_point(text):
    fields = text.split(",")
    try:
        if len(fields) != 2:
            raise ValueError
        data, clock = (float(field) for field in fields)
    except ValueError:
        raise ValuesError(f"--point '{text}' is not DATA,CLOCK in ns")
    if not all(math.isfinite(slew) and slew > 0 for slew in (data, clock)):
        raise ValuesError(f"--point '{text}' needs two positive slews")
    return data, clock


def parse_edges(text):
    edges = [edge.strip() for edge in text.split(",")]
    if any(edge not in EDGES for edge in edges) or len(set(edges)) != len(edges):
        raise ValuesError(f"--edges '{text}' is not a list of rise and fall")
    return edges


def slipcq_binary(binary):
    binary = shutil.which(binary) or binary
    if os.sep in binary:
        binary = str(Path(binary).resolve())
    return binary


def run_slipcq(binary, arguments, work, tag, pdk_root):
    """Standard output of one Slipcq run and, where it exits non-zero, the
    reason. Both streams are kept under work as tag.txt and tag.err."""
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([binary, *arguments], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise SlipcqError(f"{tag}: slipcq did not start: {error}")
    (work / f"{tag}.txt").write_text(done.stdout)
    (work / f"{tag}.err").write_text(done.stderr)
    if done.returncode == 0:
        return done.stdout, None
    lines = [line.strip() for line in done.stderr.splitlines() if line.strip()]
    last = f": {lines[-1]}" if lines else ""
    return done.stdout, f"{tag}: exit status {done.returncode}{last}"


def slipcq_output(future):
    """A Slipcq run's text and status, or the error that stopped it."""
    try:
        return future.result()
    except (SlipcqError, OSError) as error:
        return SlipcqError(str(error))


def missing_names(figures, names, source):
    absent = [name for name in names if name not in figures and name not in figures.garbled]
    return [f"{source}: missing {', '.join(absent)}"] if absent else []


def slipcq_result(name, problems, detail):
    return Result(name, not problems,
                  "error: " + "; ".join(problems) if problems else detail)


def capacitance_figures(output, tag="slipcq_capacitance"):
    """Figures and text of a 'slipcq capacitance' run, with its result."""
    if isinstance(output, Exception):
        return Figures(), "", slipcq_result("slipcq.capacitance", [str(output)], "")
    text, status = output
    caps, problems = parse_output(text, f"{tag}.txt")
    problems = ([status] if status else []) + problems
    problems += missing_names(caps, CAP_NAMES, f"{tag}.txt")
    return caps, text, slipcq_result("slipcq.capacitance", problems,
                                     f"{len(CAP_NAMES)} capacitances")


def point_figures(output, name, tag, request, names=POINT_NAMES):
    """Figures of a 'slipcq point' run, None where it did not print the
    requested point, with its result. A run that exits non-zero or leaves a
    figure of names out fails here, and what it did print is still checked."""
    if isinstance(output, Exception):
        return None, slipcq_result(name, [str(output)], "")
    text, status = output
    values, problems = parse_output(text, f"{tag}.txt")
    problems = ([status] if status else []) + problems
    problems += missing_names(values, names, f"{tag}.txt")

    # Without the requested point nothing printed can be checked
    wrong = [key for key, value in request.items()
             if key not in values or
             (values[key] != value if key == "edge" else
              not math.isclose(values[key], value, rel_tol=1e-5))]
    if wrong:
        return None, slipcq_result(name, [f"{', '.join(wrong)} differ from the request",
                                          *problems], "")
    return values, slipcq_result(name, problems,
                                 f"{values['runs']:g} runs" if "runs" in values else "")


def delay_figures(output, name, tag, pin):
    """Figures of a 'slipcq delay' run of one output, with its result."""
    if isinstance(output, Exception):
        return Figures(), slipcq_result(name, [str(output)], "")
    text, status = output
    figures, problems = parse_output(text, f"{tag}.txt")
    problems = ([status] if status else []) + problems
    names = [f"{pin}_{quantity}_ps" for quantity in DELAY_NAMES]
    problems += missing_names(figures, names, f"{tag}.txt")
    extra = sorted(set(figures) - set(names))
    if extra:
        problems.append(f"{tag}.txt: other figures {', '.join(extra)}")
    return figures, slipcq_result(name, problems, f"{len(names)} figures")


# ----------------------------------------------------------------------------
# Written libraries
# ----------------------------------------------------------------------------
HEADER_RE    = re.compile(r"\b([A-Za-z_]\w*)\s*\(([^()]*)\)\s*\{")
COMMENT_RE   = re.compile(r"/\*.*?\*/", re.S)
SIMPLE_RE    = r"^\s*{name}\s*:\s*\"?([^\";]*?)\"?\s*;"
COMPLEX_RE   = r"\b{name}\s*\(((?:\s*\"[^\"]*\"\s*,?)+)\)\s*;"
LIBRARY_KINDS = ("notes", "pushout")

# Criterion of each check, with the library and the timing group that write
# it, and the offset step by which its decks tell one value from another
# Criterion of each written check, as the pending list names it
PENDING_CRITERION = {"min_dq": "min_dq", "pushout_setup": "pushout", "hold": "glitch"}

WRITTEN = {
    "min_dq":        ("notes",   "setup_rising", NEIGHBOUR_PS),
    "pushout_setup": ("pushout", "setup_rising", BACK_PS),
    "hold":          ("notes",   "hold_rising",  BACK_PS),
}


class TableLeftOut(FigureError):
    """A constraint table that a written library does not hold"""

    def __init__(self, arc, message):
        super().__init__(message)
        self.arc = arc


class Listed(Exception):
    """A check whose table the library leaves out, with its pending row"""


def read_pending(path):
    """Keys and reasons of the pending list; a garbled row fails."""
    rows = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValuesError(f"cannot read pending list {path}: {error.strerror}")
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) != 2:
            raise ValuesError(f"{path}:{number}: not 'KEY reason'")
        rows[parts[0]] = parts[1]
    return rows


def closing_brace(text, start):
    depth = 0
    quoted = False
    for at in range(start, len(text)):
        char = text[at]
        if char == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return at
    raise FigureError("unbalanced braces in the library")


def child_groups(body, kind=None):
    """(argument, body) of each group directly inside body, of one kind or
    of every kind"""
    groups, end = [], 0
    for match in HEADER_RE.finditer(body):
        if match.start() < end:
            continue
        close = closing_brace(body, match.end() - 1)
        if kind is None or match.group(1) == kind:
            groups.append((match.group(2).strip().strip('"'), body[match.end():close]))
        end = close + 1
    return groups


def own_text(body):
    """body without the groups inside it"""
    parts, end = [], 0
    for match in HEADER_RE.finditer(body):
        if match.start() < end:
            continue
        parts.append(body[end:match.start()])
        end = closing_brace(body, match.end() - 1) + 1
    return "".join(parts) + body[end:]


def attribute(body, name):
    found = re.findall(SIMPLE_RE.format(name=re.escape(name)), own_text(body), re.M)
    return found[0].strip() if len(found) == 1 else None


def number_list(body, name, where):
    found = re.findall(COMPLEX_RE.format(name=re.escape(name)), own_text(body.replace("\\", " ")))
    if len(found) != 1:
        raise FigureError(f"{where}: {len(found)} '{name}' lists, one is needed")
    rows = []
    for text in re.findall(r'"([^"]*)"', found[0]):
        try:
            row = [float(field) for field in text.split(",")]
        except ValueError:
            raise FigureError(f"{where}: unparsed {name} '{text}'")
        if not all(math.isfinite(value) for value in row):
            raise FigureError(f"{where}: {name} is not finite")
        rows.append(row)
    return rows


class Library:
    """One written Liberty file of a known kind, read once"""

    def __init__(self, path, kind):
        try:
            text = COMMENT_RE.sub(" ", Path(path).read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise FigureError(f"cannot read the {kind} library: {error}")
        libraries = child_groups(text, "library")
        if len(libraries) != 1:
            raise FigureError(f"{path}: {len(libraries)} library groups, one is needed")
        self.name, self.body = libraries[0]
        if not self.name.endswith("_" + kind):
            raise FigureError(f"{path}: library {self.name} is not the {kind} library")
        if attribute(self.body, "time_unit") != "1ns":
            raise FigureError(f"{path}: time unit is not 1ns")
        self.path = path
        self.kind = kind
        self.templates = dict(child_groups(self.body, "lu_table_template"))

    def constraint_ps(self, cell, pin, timing_type, edge, data_slew, clock_slew, clock="CLK"):
        """The written constraint at a grid point of its table, in ps. A pin
        with one group per side state, each under its own when, is checked
        at the larger of its groups' values, as OpenSTA checks it."""
        where = f"{self.name} {cell}/{pin} {timing_type}"
        cells = [body for name, body in child_groups(self.body, "cell") if name == cell]
        if len(cells) != 1:
            raise FigureError(f"{self.name}: {len(cells)} cells {cell}, one is needed")
        pins = [body for name, body in child_groups(cells[0], "pin") if name == pin]
        if len(pins) != 1:
            raise FigureError(f"{self.name}: {len(pins)} pins {cell}/{pin}, one is needed")
        timings = [body for _, body in child_groups(pins[0], "timing")
                   if attribute(body, "timing_type") == timing_type and
                   attribute(body, "related_pin") == clock]
        table_name = f"{edge}_constraint"
        if not timings:
            raise TableLeftOut(f"{cell}/{pin}/{clock}/{timing_type}/{table_name}",
                               f"{where}: no group related to {clock}")
        whens = [attribute(body, "when") for body in timings]
        if len(timings) > 1 and (not all(whens) or len(set(whens)) != len(whens)):
            raise FigureError(f"{where}: {len(timings)} groups related to {clock}, and not "
                              "each under a when of its own")
        groups = [child_groups(body, table_name) for body in timings]
        if not any(groups):
            raise TableLeftOut(f"{cell}/{pin}/{clock}/{timing_type}/{table_name}",
                               f"{where}: no {table_name} table")
        for tables in groups:
            if len(tables) != 1:
                raise FigureError(f"{where}: {len(tables)} {table_name} tables in a group, "
                                  "one is needed")
        return max(self.point_ps(where, *tables[0], table_name, data_slew, clock_slew)
                   for tables in groups)

    def point_ps(self, where, template, table, table_name, data_slew, clock_slew):
        """One table's value at a grid point, in ps"""

        # Rows follow the constrained pin's slew only where the template says so
        variables = self.templates.get(template)
        if variables is None:
            raise FigureError(f"{where}: no template {template}")
        if (attribute(variables, "variable_1") != "constrained_pin_transition" or
                attribute(variables, "variable_2") != "related_pin_transition"):
            raise FigureError(f"{where}: template {template} is not constrained by related "
                              f"pin transition")
        where = f"{where} {table_name}"
        (data_index,) = number_list(table, "index_1", where)
        (clock_index,) = number_list(table, "index_2", where)
        values = number_list(table, "values", where)
        if len(values) != len(data_index) or any(len(row) != len(clock_index) for row in values):
            raise FigureError(f"{where}: values are not {len(data_index)} by {len(clock_index)}")

        def grid_index(index, slew, axis):
            found = [k for k, value in enumerate(index) if math.isclose(value, slew, rel_tol=1e-9)]
            if len(found) != 1:
                raise FigureError(f"{where}: {slew:g} ns is not a point of the {axis} axis")
            return found[0]

        row = grid_index(data_index, data_slew, "data slew")
        column = grid_index(clock_index, clock_slew, "clock slew")
        return values[row][column] * 1e3


# ----------------------------------------------------------------------------
# Cases of other cells
# ----------------------------------------------------------------------------
class PointCase:
    KEYS = ("cell", "data_slew", "clock_slew", "edge")

    def __init__(self, cell, data_slew, clock_slew, edge):
        self.cell = cell
        self.request = {"data_slew_ns": data_slew, "clock_slew_ns": clock_slew, "edge": edge}
        self.tag = f"{Path(cell).stem}_point_{edge}"


class DelayCase:
    KEYS = ("cell", "output", "slew", "load")

    def __init__(self, cell, output, slew, load):
        self.cell = cell
        self.output = output
        self.slew = slew
        self.load = load
        self.tag = f"{Path(cell).stem}_delay_{output}"


def case_number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValuesError(f"{what} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise ValuesError(f"{what} must be positive")
    return float(value)


def case_cell(value, what):
    if not isinstance(value, str) or not (ROOT / value).is_file():
        raise ValuesError(f"{what}: cell description '{value}' not found")
    return value


class WrittenCase:
    """A constraint of a library at one point, simulated in every state of
    its pin. Each state is its side levels and whether the flip-flop's
    state moves against the pin."""
    KEYS = ("cell", "pin", "constraint", "data_slew", "clock_slew", "edge", "states")
    CHECKS = {"setup": ("min_dq", "pushout_setup"), "hold": ("hold",)}

    def __init__(self, cell, pin, constraint, data_slew, clock_slew, edge, states):
        self.cell = cell
        self.pin = pin
        self.constraint = constraint
        self.checks = self.CHECKS[constraint]
        self.request = {"data_slew_ns": data_slew, "clock_slew_ns": clock_slew, "edge": edge}
        self.states = states
        self.tag = f"{Path(cell).stem}_{pin}_{constraint}_{edge}"

    def label(self, levels):
        if len(self.states) == 1:
            return self.pin
        return self.pin + "(" + ",".join(f"{name}={level}" for name, level in
                                         sorted(levels.items())) + ")"


class AsyncCase:
    KEYS = ("cell", "related", "output", "slew", "load", "side")

    def __init__(self, cell, related, output, slew, load, side):
        self.cell = cell
        self.related = related
        self.output = output
        self.slew = slew
        self.load = load
        self.side = side
        self.tag = f"{Path(cell).stem}_async_{related}_{output}"


class LatchCase:
    """Both data edges of a latch at one point. Its values come from
    'slipcq point' (point) or from the written libraries (library)."""
    KEYS = ("cell", "values", "data_slew", "clock_slew")
    SOURCES = ("point", "library")

    def __init__(self, cell, values, data_slew, clock_slew):
        self.cell = cell
        self.values = values
        self.data_slew = data_slew
        self.clock_slew = clock_slew
        self.tag = f"{Path(cell).stem}_latch_{values}"

    def request(self, edge):
        return {"data_slew_ns": self.data_slew, "clock_slew_ns": self.clock_slew, "edge": edge}


class Cases:
    def __init__(self):
        self.points, self.delays, self.written, self.asyncs = [], [], [], []
        self.latches = []

    def all(self):
        return self.points + self.delays + self.written + self.asyncs + self.latches


def case_pin(value, what):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_]\w*", value):
        raise ValuesError(f"{what} is not a pin name")
    return value


def case_levels(value, what):
    if not isinstance(value, dict):
        raise ValuesError(f"{what} is not a table of pin levels")
    for pin, level in value.items():
        case_pin(pin, f"{what}: {pin}")
        if isinstance(level, bool) or level not in (0, 1):
            raise ValuesError(f"{what}: {pin} is not 0 or 1")
    return dict(value)


def case_states(value, what):
    if not isinstance(value, list) or not value:
        raise ValuesError(f"{what}: states is not a list of states")
    states = []
    for number, state in enumerate(value, 1):
        where = f"{what}: state {number}"
        if not isinstance(state, dict) or sorted(state) != ["inverted", "side"]:
            raise ValuesError(f"{where} needs exactly inverted, side")
        if not isinstance(state["inverted"], bool):
            raise ValuesError(f"{where}: inverted is not true or false")
        states.append((case_levels(state["side"], f"{where}: side"), state["inverted"]))
    if len({tuple(sorted(side.items())) for side, _ in states}) != len(states):
        raise ValuesError(f"{what}: a state is given twice")
    return states


def read_cases(path, cases=None):
    """Cases of a cases file, added to those of earlier files. Cell paths
    are relative to the repository, as Slipcq takes them."""
    cases = Cases() if cases is None else cases
    before = len(cases.all())
    try:
        with open(path, "rb") as handle:
            tables = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValuesError(f"cannot read cases file: {error}")
    unknown = sorted(set(tables) - {"point", "delay", "written", "async", "latch"})
    if unknown:
        raise ValuesError(f"{path}: unknown table {', '.join(unknown)}")

    def entries(kind, keys):
        listed = tables.get(kind, [])
        if not isinstance(listed, list):
            raise ValuesError(f"{path}: '{kind}' is not an array of tables")
        for number, entry in enumerate(listed, 1):
            what = f"{path}: {kind} {number}"
            if not isinstance(entry, dict) or sorted(entry) != sorted(keys):
                raise ValuesError(f"{what} needs exactly {', '.join(keys)}")
            yield what, entry

    def edge(entry, what):
        if entry["edge"] not in EDGES:
            raise ValuesError(f"{what}: edge '{entry['edge']}' is not rise or fall")
        return entry["edge"]

    for what, entry in entries("point", PointCase.KEYS):
        cases.points.append(PointCase(case_cell(entry["cell"], what),
                                      case_number(entry["data_slew"], f"{what}: data_slew"),
                                      case_number(entry["clock_slew"], f"{what}: clock_slew"),
                                      edge(entry, what)))
    for what, entry in entries("delay", DelayCase.KEYS):
        if not isinstance(entry["output"], str) or not entry["output"]:
            raise ValuesError(f"{what}: output is not a pin name")
        cases.delays.append(DelayCase(case_cell(entry["cell"], what), entry["output"],
                                      case_number(entry["slew"], f"{what}: slew"),
                                      case_number(entry["load"], f"{what}: load")))
    for what, entry in entries("written", WrittenCase.KEYS):
        if entry["constraint"] not in WrittenCase.CHECKS:
            raise ValuesError(f"{what}: constraint '{entry['constraint']}' is not "
                              f"{' or '.join(WrittenCase.CHECKS)}")
        cases.written.append(WrittenCase(case_cell(entry["cell"], what),
                                         case_pin(entry["pin"], f"{what}: pin"),
                                         entry["constraint"],
                                         case_number(entry["data_slew"], f"{what}: data_slew"),
                                         case_number(entry["clock_slew"], f"{what}: clock_slew"),
                                         edge(entry, what), case_states(entry["states"], what)))
    for what, entry in entries("async", AsyncCase.KEYS):
        cases.asyncs.append(AsyncCase(case_cell(entry["cell"], what),
                                      case_pin(entry["related"], f"{what}: related"),
                                      case_pin(entry["output"], f"{what}: output"),
                                      case_number(entry["slew"], f"{what}: slew"),
                                      case_number(entry["load"], f"{what}: load"),
                                      case_levels(entry["side"], f"{what}: side")))
    for what, entry in entries("latch", LatchCase.KEYS):
        if entry["values"] not in LatchCase.SOURCES:
            raise ValuesError(f"{what}: values '{entry['values']}' is not "
                              f"{' or '.join(LatchCase.SOURCES)}")
        cases.latches.append(LatchCase(case_cell(entry["cell"], what), entry["values"],
                                       case_number(entry["data_slew"], f"{what}: data_slew"),
                                       case_number(entry["clock_slew"], f"{what}: clock_slew")))

    if len(cases.all()) == before:
        raise ValuesError(f"{path}: no case")
    tags = [case.tag for case in cases.all()]
    if len(set(tags)) != len(tags):
        raise ValuesError(f"{path}: a case is given twice")
    return cases


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
class Schedule:
    """Work on one pool of threads. A follow-up runs in the calling thread
    once every future that it needs is done and may queue more work, so no
    worker ever waits on another."""

    def __init__(self, pool):
        self.pool = pool
        self.waiting = []

    def submit(self, work, *arguments, **options):
        return self.pool.submit(work, *arguments, **options)

    def after(self, futures, follow_up):
        self.waiting.append((list(futures), follow_up))

    def run(self):
        while self.waiting:
            ready = [entry for entry in self.waiting
                     if all(future.done() for future in entry[0])]
            if not ready:
                pending = {future for futures, _ in self.waiting for future in futures
                           if not future.done()}
                concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
                continue
            for entry in ready:
                self.waiting.remove(entry)
                entry[1]()


class Point:
    """One point to check: the request, Slipcq's figures once known, the
    Tccq deck and the other decks. Without values the figures come from
    the Slipcq run of that tag."""

    def __init__(self, runner, request, checks=CHECK_NAMES, prefix="", values=None, tag=None):
        self.runner = runner
        self.request = request
        self.checks = checks
        self.prefix = prefix
        self.values = values
        self.tag = tag
        self.name = f"slipcq.{prefix}point.{request['edge']}"
        self.slipcq = None
        self.text = ""
        self.tccq = None
        self.runs = {}

    def start_tccq(self, schedule):
        request = self.request
        self.tccq = schedule.submit(tccq_run, self.runner, f"{request['edge']}_tccq",
                                    request["edge"], request["data_slew_ns"],
                                    request["clock_slew_ns"])

    def start_decks(self, schedule, outputs):
        if self.tag is not None:
            output = slipcq_output(outputs[self.tag])
            self.values, self.slipcq = point_figures(output, self.name, self.tag, self.request)
            if self.values is not None:
                self.text = output[0]
        if self.values is None or self.tccq is None:
            return
        tccq = outcome_of(self.tccq)
        if not isinstance(tccq, Exception):
            self.runs = point_runs(self.runner, self.values, tccq, schedule.pool, self.checks)

    def needs(self, outputs):
        futures = [outputs[self.tag]] if self.tag is not None else []
        return futures + ([self.tccq] if self.tccq is not None else [])

    def checks_of(self, cap, say):
        outcome = {key: outcome_of(future) for key, future in self.runs.items()}
        return point_checks(self.values, outcome_of(self.tccq), outcome, cap, say,
                            self.checks, self.prefix)


# Value that each check's decks read
WRITTEN_FIELDS = {"min_dq": "setup_ps", "pushout_setup": "pushout_setup_ps", "hold": "hold_ps"}


class WrittenItem:
    """A written constraint to check in every state of its pin: a runner,
    a Tccq deck and the checks' decks for each state. written maps each
    check to the library's value in ps or the error that stopped it."""

    def __init__(self, case, runners, written):
        self.case = case
        self.runners = runners
        self.written = written
        self.prefix = f"{Path(case.cell).stem}.{case.pin}."
        self.tccq = []
        self.runs = {}

    def usable(self):
        return [check for check in self.case.checks
                if not isinstance(self.written[check], Exception)]

    def start_tccq(self, schedule):
        if not self.usable():
            return
        request = self.case.request
        self.tccq = [schedule.submit(tccq_run, runner, f"{request['edge']}_tccq", request["edge"],
                                     request["data_slew_ns"], request["clock_slew_ns"])
                     for runner in self.runners]

    def start_decks(self, schedule):
        values = dict(self.case.request)
        for check in self.usable():
            values[WRITTEN_FIELDS[check]] = self.written[check]
        for index, (runner, future) in enumerate(zip(self.runners, self.tccq)):
            tccq = outcome_of(future)
            if not isinstance(tccq, Exception):
                self.runs[index] = point_runs(runner, values, tccq, schedule.pool, self.usable(),
                                              every_may_miss=True)

    def needs(self):
        return list(self.tccq)

    def checks_of(self, say):
        results = []
        case = self.case
        labels = [case.label(side) for side, _ in case.states]

        def decks(index, *keys):
            tccq = outcome_of(self.tccq[index])
            if isinstance(tccq, Exception):
                raise tccq
            runs = self.runs.get(index, {})
            found = []
            for key in keys:
                if key not in runs:
                    raise SimError(f"{labels[index]}: deck '{key}' did not run")
                outcome = outcome_of(runs[key])
                if isinstance(outcome, Exception):
                    raise outcome
                found.append(outcome)
            return tccq, found

        def clock_to_q(run):
            return None if run is None else run["clock_to_q_ps"]

        def min_dq(written):
            states = []
            for index, label in enumerate(labels):
                _, runs = decks(index, "below", "centre", "above")
                states.append((label, *(run and run["d_to_q_ps"] for run in runs)))
            return compare_written_min_dq(name, states, written)

        def pushout_setup(written):
            states = []
            for index, label in enumerate(labels):
                tccq, (at, back) = decks(index, "pushout_setup", "pushout_setup_back")
                states.append((label, clock_to_q(at), clock_to_q(back), tccq))
            return compare_written_pushout(name, states, written)

        def hold(written):
            states = []
            for index, label in enumerate(labels):
                _, (held, back, pulse, pulse_back) = decks(index, "held", "back", "pulse",
                                                           "pulse_back")
                states.append((label, held, pulse["settled"], back, pulse_back["settled"]))
            return compare_written_hold(name, states, written)

        work = {"min_dq": min_dq, "pushout_setup": pushout_setup, "hold": hold}
        for check in case.checks:
            name = f"{self.prefix}{check}.{case.request['edge']}"
            try:
                written = self.written[check]
                if isinstance(written, Listed):
                    result = Result(name, False, str(written), listed=True)
                    say(result.line())
                    results.append(result)
                    continue
                if isinstance(written, Exception):
                    raise written
                result = work[check](written)
            except CHECK_ERRORS as error:
                result = Result(name, False, f"error: {error}")
            say(result.line())
            results.append(result)
        return results


class AsyncItem:
    """A clear or preset arc: Slipcq's run, then one deck per load of the
    other outputs in the slowest state that Slipcq reports. The runs of
    that state also give Slipcq's slowest transition, which moved by 0.07
    ps at most between clock and data levels (sg13g2_sdfbbp_1, 0.0186 ns,
    0.0648 pF)."""

    def __init__(self, case, runner, arc, loads):
        self.case = case
        self.runner = runner
        self.arc = arc
        self.loads = loads
        self.tag = f"slipcq_{case.tag}"
        self.name = f"slipcq.{Path(case.cell).stem}.async.{case.related}.{case.output}"
        self.figures, self.state, self.slipcq = Figures(), None, None
        self.runs = None

    def arguments(self, work):
        case = self.case
        return ["delay", "--cell", case.cell, "--related", case.related, "--output", case.output,
                "--slew", repr(case.slew), "--load", repr(case.load),
                "--run-root", str((work / self.tag).resolve())]

    def start_runs(self, schedule, outputs):
        output = slipcq_output(outputs[self.tag])
        self.figures, self.state, self.slipcq = async_figures(output, self.name, self.tag,
                                                              self.arc)
        if self.state is None:
            return
        clock, data = self.state
        self.runs = [schedule.submit(async_run, self.runner, f"{self.case.tag}_{index}", self.arc,
                                     clock, data, self.case.slew, self.case.load, other)
                     for index, other in enumerate(self.loads)]

    def checks_of(self, say):
        if self.runs is None:
            runs = FigureError("no slowest state from slipcq to simulate")
        else:
            runs = [outcome_of(future) for future in self.runs]
        return async_checks(self.figures, self.arc, self.state, runs, self.loads, say,
                            f"{Path(self.case.cell).stem}.")


# ----------------------------------------------------------------------------
# Latch points
# ----------------------------------------------------------------------------
# Each latch check with the figure of 'slipcq point' and its search, the
# library and timing group that write it, and the offset step by which its
# decks tell one value from another
LATCH_CHECKS = {
    "min_dq":        ("setup_ps",         "setup",         "notes",   "setup_falling",
                      LATCH_BACK_PS),
    "pushout_setup": ("pushout_setup_ps", "pushout_setup", "pushout", "setup_falling", BACK_PS),
    "hold":          ("hold_ps",          "hold",          "notes",   "hold_falling",  BACK_PS),
    "pushout_hold":  ("pushout_hold_ps",  "pushout_hold",  "pushout", "hold_falling",  BACK_PS),
}

# D-to-Q that 'slipcq point' reports for each check, and the deck that
# gives the second simulation's at the same offset
LATCH_IMPLIED = {
    "min_dq":        ("tpcq",                     "min_dq_at"),
    "pushout_setup": ("pushout_setup_clock_to_q", "pushout_setup_at"),
    "hold":          ("hold_clock_to_q",          "hold_pulse"),
    "pushout_hold":  ("pushout_hold_clock_to_q",  "pushout_hold_pulse"),
}
LATCH_POINT_NAMES = ("data_slew_ns", "clock_slew_ns", "edge", "tccq_ps", "tpcq_ps",
                     "pushout_setup_clock_to_q_ps") + tuple(
    f"{search}{suffix}" for _, search, _, _, _ in LATCH_CHECKS.values()
    for suffix in ("_ps", "_ok", "_at_window_end"))


class LatchValue:
    """A latch figure of one edge, and what Slipcq reports against it"""

    def __init__(self, value_ps, problems=()):
        self.value_ps = value_ps
        self.problems = list(problems)


def latch_point_value(figures, check):
    """The figure of a 'slipcq point' run for one check. A search that
    Slipcq reports as failed or at a window end is kept as a problem, so
    the figure is still simulated and the check fails."""
    name, search, _, _, _ = LATCH_CHECKS[check]
    if figures is None:
        raise FigureError("no figures of 'slipcq point' for this edge")
    value = figure(figures, name)
    problems = []
    for flag, bad in ((f"{search}_ok", 0.0), (f"{search}_at_window_end", 1.0)):
        try:
            if figure(figures, flag) == bad:
                problems.append(f"slipcq reports {flag} = {bad:g}")
        except FigureError as error:
            problems.append(str(error))
    return LatchValue(value, problems)


def latch_implied(figures, implied):
    """Slipcq's D-to-Q in ps of one implied figure, None where Slipcq reports
    that the capture closing at its hold failed."""
    if figures is None:
        raise FigureError("no figures of 'slipcq point' for this edge")
    name = f"{implied}_ps"
    given = name in figures or name in figures.garbled
    if implied == "hold_clock_to_q":
        flag = "hold_clock_to_q_missing"
        if flag in figures.garbled:
            raise FigureError(figures.garbled[flag])
        if figures.get(flag) == 1.0:
            if given:
                raise FigureError(f"slipcq gives both {name} and {flag} = 1")
            return None

    # Slipcq prints no D-to-Q at a pushout hold found without a capture there
    if implied == "pushout_hold_clock_to_q" and not given:
        if figure(figures, "pushout_hold_ok") != 1.0:
            raise FigureError(f"{name} not printed, and pushout_hold_ok is not 1")
        return None
    return figure(figures, name)


def latch_values(case, cell, figures, libraries):
    """Each check's value by edge, or the error that stops it. figures maps
    each edge to its 'slipcq point' figures (None where the run printed
    none), for a case whose values come from Slipcq. Both edges' values
    must be usable, so that the point can catch a swapped edge."""
    found = {}
    for check, (_, _, kind, timing_type, _) in LATCH_CHECKS.items():
        found[check] = {}
        for edge in EDGES:
            try:
                if case.values == "point":
                    found[check][edge] = latch_point_value(figures.get(edge), check)
                    continue
                library = libraries[kind]
                if isinstance(library, Exception):
                    raise library
                found[check][edge] = LatchValue(library.constraint_ps(
                    cell.name, cell.data, timing_type, edge, case.data_slew, case.clock_slew,
                    cell.clock))
            except FigureError as error:
                found[check][edge] = error

    values = {}
    for check, by_edge in found.items():
        values[check] = {}
        for edge, value in by_edge.items():
            other = by_edge[opposite(edge)]
            try:
                if isinstance(value, Exception):
                    raise value
                if isinstance(other, Exception):
                    raise FigureError(f"no {opposite(edge)} value to tell the edges apart "
                                      f"({other})")
                usable_point(value.value_ps, other.value_ps, LATCH_CHECKS[check][4])
                values[check][edge] = value
            except FigureError as error:
                values[check][edge] = error
    return values


def latch_hold_search(runner, edge, data_slew, gate_slew, flat_ps, glitch, pushout):
    """Bisected glitch and pushout holds of one edge, each as its last
    bracket or the error that stopped it. glitch and pushout are the
    written values in ps or the errors that stop their searches. The glitch
    hold passes where Q stays in the band from both starting levels, so it
    is the later of Slipcq's two glitch searches. Runs of the held bench
    serve both searches."""
    flat_ns = flat_ps * 1e-3
    held = {}

    def excursion_at(offset_ps):
        key = round(offset_ps, 6)
        if key not in held:
            held[key] = latch_glitch_run(runner, f"{edge}_held_{offset_ps:+.4f}", edge, data_slew,
                                         gate_slew, offset_ps * 1e-3, flat_ns)
        return held[key]

    def glitch_passes(offset_ps):
        if excursion_at(offset_ps) >= GLITCH_SHARE * VDD:
            return False
        other = latch_pulse_run(runner, f"{edge}_other_{offset_ps:+.4f}", edge, data_slew,
                                gate_slew, offset_ps * 1e-3, flat_ns)
        return not other["settled"].disturbed(GLITCH_SHARE * VDD)

    def pushout_passes(offset_ps):
        return excursion_at(offset_ps) < PUSHOUT_SHARE * VDD

    brackets = {}
    for check, written, passes in (("hold", glitch, glitch_passes),
                                   ("pushout_hold", pushout, pushout_passes)):
        try:
            if isinstance(written, Exception):
                raise written
            brackets[check] = bracketed_root(passes, written)
        except CHECK_ERRORS as error:
            brackets[check] = error
    return brackets


class LatchItem:
    """A latch case: Slipcq's runs where the values come from them, then
    for each data edge the flat D-to-Q deck, the capture decks at each setup
    and a step before it, the hold bisections and, where Slipcq reports
    the implied D-to-Q, a pulse deck at each hold."""

    def __init__(self, case, runner, libraries):
        self.case = case
        self.runner = runner
        self.cell = runner.cell
        self.libraries = libraries
        self.prefix = f"{Path(case.cell).stem}.{self.cell.data}."
        self.tags = ({edge: f"slipcq_{case.tag}_{edge}" for edge in EDGES}
                     if case.values == "point" else {})
        self.slipcq = []
        self.figures = {}
        self.values = {check: {edge: FigureError("the latch decks did not start")
                               for edge in EDGES} for check in LATCH_CHECKS}
        self.flat = {}
        self.runs = {}

    def arguments(self, work, edge):
        case = self.case
        return ["point", "--cell", case.cell, "--pin", self.cell.data, "--edge", edge,
                "--data-slew", repr(case.data_slew), "--clock-slew", repr(case.clock_slew),
                "--run-root", str((work / self.tags[edge]).resolve())]

    def start_flat(self, schedule):
        case = self.case
        self.flat = {edge: schedule.submit(flat_run, self.runner, f"{edge}_flat", edge,
                                           case.data_slew, case.clock_slew)
                     for edge in EDGES}

    def needs(self, outputs):
        return [outputs[tag] for tag in self.tags.values()] + list(self.flat.values())

    def start_decks(self, schedule, outputs):
        case = self.case
        stem = Path(case.cell).stem
        for edge, tag in self.tags.items():
            self.figures[edge], result = point_figures(
                slipcq_output(outputs[tag]), f"slipcq.{stem}.latch.{edge}", tag,
                case.request(edge), LATCH_POINT_NAMES)
            self.slipcq.append(result)
        self.values = latch_values(case, self.cell, self.figures, self.libraries)

        def written(check, edge):
            value = self.values[check][edge]
            return value if isinstance(value, Exception) else value.value_ps

        for edge in EDGES:
            flat = outcome_of(self.flat[edge])
            if isinstance(flat, Exception):
                continue
            runs = {}
            observe = AFTER_NS + 3 * flat * 1e-3

            # Captures at each setup and one step earlier
            for check in ("min_dq", "pushout_setup"):
                setup = written(check, edge)
                if isinstance(setup, Exception):
                    continue
                for key, offset in (("at", setup), ("back", setup - LATCH_CHECKS[check][4])):
                    runs[f"{check}_{key}"] = schedule.submit(
                        latch_capture_run, self.runner, f"{edge}_{check}_{key}", edge,
                        case.data_slew, case.clock_slew, offset * 1e-3, observe)

            runs["holds"] = schedule.submit(latch_hold_search, self.runner, edge,
                                            case.data_slew, case.clock_slew, flat,
                                            written("hold", edge), written("pushout_hold", edge))

            # Pulses closing at each hold, once for holds that coincide
            pulses = {}
            for check in ("hold", "pushout_hold") if case.values == "point" else ():
                hold = written(check, edge)
                if isinstance(hold, Exception):
                    continue
                if hold not in pulses:
                    pulses[hold] = schedule.submit(latch_pulse_run, self.runner,
                                                   f"{edge}_{check}_pulse", edge, case.data_slew,
                                                   case.clock_slew, hold * 1e-3, flat * 1e-3)
                runs[f"{check}_pulse"] = pulses[hold]
            self.runs[edge] = runs

    def checks_of(self, say):
        results = []

        def record(result):
            say(result.line())
            results.append(result)

        for result in self.slipcq:
            record(result)
        for edge in EDGES:
            runs = {key: outcome_of(future) for key, future in self.runs.get(edge, {}).items()}

            def flat():
                if edge not in self.flat:
                    raise SimError("the flat D-to-Q deck did not run")
                outcome = outcome_of(self.flat[edge])
                if isinstance(outcome, Exception):
                    raise outcome
                return outcome

            def need(key):
                flat()
                if key not in runs:
                    raise SimError(f"deck '{key}' did not run")
                if isinstance(runs[key], Exception):
                    raise runs[key]
                return runs[key]

            def min_dq(name, value):
                return compare_latch_min_dq(name, flat(), need("min_dq_at"), need("min_dq_back"),
                                            value.value_ps)

            def pushout_setup(name, value):
                implied = {}
                if self.case.values == "point":
                    try:
                        implied["implied_ps"] = figure(self.figures.get(edge) or Figures(),
                                                       "pushout_setup_clock_to_q_ps")
                    except FigureError as error:
                        implied["implied_missing"] = str(error)
                return compare_latch_pushout(name, flat(), need("pushout_setup_at"),
                                             need("pushout_setup_back"), value.value_ps,
                                             **implied)

            def hold(check):
                def compare(name, value):
                    bracket = need("holds")[check]
                    if isinstance(bracket, Exception):
                        raise bracket
                    return compare_latch_hold(name, bracket, value.value_ps)
                return compare

            def implied(name, check):
                figures = self.figures.get(edge)
                value = self.values[check][edge]
                if isinstance(value, Exception):
                    raise value
                run = need(LATCH_IMPLIED[check][1])
                second = run["d_to_q_ps"] if isinstance(run, dict) else run
                search = LATCH_CHECKS[check][1]
                flagged = figures is not None and figures.get(f"{search}_at_window_end") == 1.0
                return compare_latch_implied(name, second,
                                             latch_implied(figures, LATCH_IMPLIED[check][0]),
                                             f"{check} {value.value_ps:.3f} ps", flagged=flagged)

            # Slipcq's flat D-to-Q is printed by 'slipcq point' only
            if self.case.values == "point":
                name = f"{self.prefix}flat.{edge}"
                try:
                    result = compare_time(name, flat(), figure(self.figures.get(edge) or Figures(),
                                                               "tccq_ps"))
                except CHECK_ERRORS as error:
                    result = Result(name, False, f"error: {error}")
                record(result)

            for check, work in (("min_dq", min_dq), ("pushout_setup", pushout_setup),
                                ("hold", hold("hold")), ("pushout_hold", hold("pushout_hold"))):
                name = f"{self.prefix}{check}.{edge}"
                try:
                    value = self.values[check][edge]
                    if isinstance(value, Exception):
                        raise value
                    result = work(name, value)
                    if value.problems:
                        result.passed = False
                        result.detail += ", " + ", ".join(value.problems)
                except CHECK_ERRORS as error:
                    result = Result(name, False, f"error: {error}")
                record(result)

                # The libraries hold no implied D-to-Q
                if self.case.values != "point":
                    continue
                name = f"{self.prefix}{LATCH_IMPLIED[check][0]}.{edge}"
                try:
                    result = implied(name, check)
                except CHECK_ERRORS as error:
                    result = Result(name, False, f"error: {error}")
                record(result)
        return results


def latch_item(case, libraries, args):
    cell = latch_cell(ROOT / case.cell, kit_netlist(args.pdk_root))
    runner = Runner(Path(args.work) / cell.name / case.tag, args.pdk_root, args.ngspice, cell)
    runner.prepare()
    return LatchItem(case, runner, libraries)


def point_arguments(work, tag, request, cell=None):
    arguments = ["point"]
    if cell is not None:
        arguments += ["--cell", cell]
    return arguments + ["--data-slew", repr(request["data_slew_ns"]),
                        "--clock-slew", repr(request["clock_slew_ns"]),
                        "--edge", request["edge"], "--run-root", str((work / tag).resolve())]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def case_runner(work, pdk_root, ngspice, cell_path):
    """A runner of its own folder for one cell of the cases."""
    cell = kit_cell(pdk_root, ROOT / cell_path)
    runner = Runner(Path(work) / cell.name, pdk_root, ngspice, cell)
    runner.prepare()
    return runner


def written_item(case, libraries, args, pending):
    """The runners and library values of a written constraint case. Its
    states must be exactly the pin's states in the cell description."""
    netlist = kit_netlist(args.pdk_root)
    description = Description(ROOT / case.cell)
    listed = sorted(tuple(sorted(side.items())) for side in description.states_of(case.pin))
    given = sorted(tuple(sorted(side.items())) for side, _ in case.states)
    if listed != given:
        raise BenchError(f"{case.cell}: the states of {case.pin} are not those of the case")

    runners = []
    for index, (side, inverted) in enumerate(case.states):
        cell = state_cell(ROOT / case.cell, netlist, case.pin, side, inverted)
        runner = Runner(Path(args.work) / cell.name / f"{case.tag}_{index}", args.pdk_root,
                        args.ngspice, cell)
        runner.prepare()
        runners.append(runner)

    written = {}
    request = case.request
    for check in case.checks:
        kind, timing_type, step_ps = WRITTEN[check]
        try:
            library = libraries[kind]
            if isinstance(library, Exception):
                raise library
            value, other = (library.constraint_ps(description.name, case.pin, timing_type, edge,
                                                  request["data_slew_ns"],
                                                  request["clock_slew_ns"], description.clock)
                            for edge in (request["edge"], opposite(request["edge"])))
            written[check] = usable_point(value, other, step_ps)
        except TableLeftOut as error:
            # A table left out of the library stands in the pending list
            # with its error, and then there is no written value to check
            reason = pending.get(f"slipcq:arc:{error.arc}/{PENDING_CRITERION[check]}")
            written[check] = Listed(f"{error.arc}, {reason}") if reason else error
        except FigureError as error:
            written[check] = error
    return WrittenItem(case, runners, written)


def usable_point(value_ps, other_ps, step_ps):
    """The written value of a point that can catch a swapped edge and a
    factor of 2: the other edge's value and half the value itself must lie
    more than the decks' offset step away."""
    if abs(value_ps - other_ps) <= step_ps:
        raise FigureError(f"rise and fall written {value_ps:.3f} and {other_ps:.3f} ps, "
                          f"within {step_ps:g} ps, so the point cannot catch a swapped edge")
    if abs(value_ps) / 2 <= step_ps:
        raise FigureError(f"written {value_ps:.3f} ps is within {2 * step_ps:g} ps of zero, so "
                          f"the point cannot catch a factor of 2")
    return value_ps


def async_item(case, least_pf, args):
    cell, arc = async_cell(ROOT / case.cell, kit_netlist(args.pdk_root), case.related,
                           case.output, case.side)
    runner = Runner(Path(args.work) / cell.name / case.tag, args.pdk_root, args.ngspice, cell)
    runner.prepare()
    return AsyncItem(case, runner, arc, other_loads(cell, case.load, least_pf))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Confirm Slipcq points and delays with plain ngspice decks.")
    parser.add_argument("--work", required=True, help="run folder for decks and logs")
    parser.add_argument("--values", action="append", default=[],
                        help="'slipcq point' output joined with 'slipcq capacitance' "
                             "output, once per data edge")
    parser.add_argument("--slipcq", help="Slipcq binary that gives the values itself")
    parser.add_argument("--point", help="DATA,CLOCK slews in ns, with --slipcq")
    parser.add_argument("--edges", default="rise,fall", help="data edges, with --slipcq")
    parser.add_argument("--cases", action="append", default=[],
                        help="TOML file of points, delays, written constraints, clear and "
                             "preset arcs and latch points of other cells, with --slipcq")
    parser.add_argument("--liberty", help="written notes library, for written constraints")
    parser.add_argument("--pushout-liberty", help="written pushout library, for written "
                                                  "constraints")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending",
                        help="pending list whose rows name the tables a library leaves out")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    results = []
    say = lambda line: print(line, flush=True)
    jobs = max(1, args.jobs)

    def fail(name, detail):
        result = Result(name, False, detail)
        say(result.line())
        results.append(result)

    def record(result):
        say(result.line())
        results.append(result)

    # Values source
    point = edges = None
    cases = Cases()
    if bool(args.values) == bool(args.slipcq):
        fail("arguments", "error: give either --values or --slipcq")
    elif args.slipcq:
        try:
            if args.point is None:
                raise ValuesError("--slipcq needs --point DATA,CLOCK")
            point, edges = parse_point(args.point), parse_edges(args.edges)
            for path in args.cases:
                read_cases(path, cases)
        except ValuesError as error:
            fail("arguments", f"error: {error}")
            point = edges = None
            cases = Cases()
    elif args.point is not None:
        fail("arguments", "error: --point needs --slipcq")
    elif args.cases:
        fail("arguments", "error: --cases needs --slipcq")
    case_points, case_delays = cases.points, cases.delays

    # Runners, one per cell
    runner = None
    runners = {}
    if not args.pdk_root:
        fail("setup", "error: PDK_ROOT is not set")
    else:
        try:
            runner = Runner(args.work, args.pdk_root, args.ngspice,
                            kit_cell(args.pdk_root, DEFAULT_CELL))
            runner.prepare()
        except (SimError, BenchError, OSError) as error:
            fail("setup", f"error: {error}")
            runner = None
        for cell_path in dict.fromkeys(case.cell for case in case_points + case_delays):
            try:
                runners[cell_path] = case_runner(args.work, args.pdk_root, args.ngspice,
                                                 cell_path)
            except (SimError, BenchError, OSError) as error:
                fail(f"setup.{Path(cell_path).stem}", f"error: {error}")

    # Written constraints, read from the libraries that the step names
    libraries = {}
    for kind, path, option in (("notes", args.liberty, "--liberty"),
                               ("pushout", args.pushout_liberty, "--pushout-liberty")):
        try:
            if path is None:
                raise FigureError(f"no {kind} library given ({option})")
            libraries[kind] = Library(path, kind)
        except FigureError as error:
            libraries[kind] = error
    written_items = []
    pending = read_pending(args.pending) if cases.written else {}
    for case in cases.written if args.pdk_root else ():
        try:
            written_items.append(written_item(case, libraries, args, pending))
        except (SimError, BenchError, OSError) as error:
            fail(f"setup.{case.tag}", f"error: {error}")
    latch_items = []
    for case in cases.latches if args.pdk_root else ():
        try:
            latch_items.append(latch_item(case, libraries, args))
        except (SimError, BenchError, OSError) as error:
            fail(f"setup.{case.tag}", f"error: {error}")

    # Values files, each edge once because decks are named by edge
    points = []
    points_left = []
    for path in args.values:
        try:
            values = read_values(path)
        except ValuesError as error:
            fail("values", f"error: {error}")
            continue
        if values["edge"] in (known.values["edge"] for known in points):
            fail("values", f"error: {values['edge']} edge given twice")
            continue
        request = {key: values[key] for key in ("data_slew_ns", "clock_slew_ns", "edge")}
        points.append(Point(runner, request, values=values))

    least = None
    if (case_delays or cases.asyncs) and args.pdk_root:
        try:
            least = least_load_pf(args.pdk_root)
        except BenchError as error:
            fail("setup.delay", f"error: {error}")
    async_items = []
    for case in cases.asyncs if least is not None else ():
        try:
            async_items.append(async_item(case, least, args))
        except (SimError, BenchError, OSError) as error:
            fail(f"setup.{case.tag}", f"error: {error}")

    work = Path(args.work)
    binary = slipcq_binary(args.slipcq) if args.slipcq else None
    slipcq = {}
    cap_future = None
    case_items = []
    delay_runs = {}
    try:
        if point is not None and args.pdk_root:
            work.mkdir(parents=True, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            schedule = Schedule(pool)

            def start_slipcq(tag, arguments):
                slipcq[tag] = schedule.submit(run_slipcq, binary, arguments, work, tag,
                                              args.pdk_root)

            # Slipcq runs first, the longest ahead
            if point is not None and args.pdk_root:
                for edge in edges:
                    request = {"data_slew_ns": point[0], "clock_slew_ns": point[1], "edge": edge}
                    tag = f"slipcq_point_{edge}"
                    start_slipcq(tag, point_arguments(work, tag, request))
                    points.append(Point(runner, request, tag=tag))
                for case in case_points:
                    tag = f"slipcq_{case.tag}"
                    start_slipcq(tag, point_arguments(work, tag, case.request, case.cell))
                    if case.cell in runners:
                        case_items.append(Point(runners[case.cell], case.request, CASE_CHECKS,
                                                f"{Path(case.cell).stem}.", tag=tag))
                    else:
                        points_left.append((tag, case))
                start_slipcq("slipcq_capacitance",
                             ["capacitance", "--run-root",
                              str((work / "slipcq_capacitance").resolve())])
                for case in case_delays:
                    tag = f"slipcq_{case.tag}"
                    start_slipcq(tag, ["delay", "--cell", case.cell, "--output", case.output,
                                       "--slew", repr(case.slew), "--load", repr(case.load),
                                       "--run-root", str((work / tag).resolve())])
                for item in async_items:
                    start_slipcq(item.tag, item.arguments(work))
                for item in latch_items:
                    for edge, tag in item.tags.items():
                        start_slipcq(tag, item.arguments(work, edge))

            # Decks that need no Slipcq figure
            if runner is not None and points:
                cap_future = schedule.submit(cap_run, runner)
            for item in points + case_items:
                if item.runner is not None:
                    item.start_tccq(schedule)
            for item in written_items:
                item.start_tccq(schedule)
            for item in latch_items:
                item.start_flat(schedule)
            for case in case_delays:
                if case.cell not in runners or least is None:
                    continue
                cell_runner = runners[case.cell]
                try:
                    cell_runner.cell.inverted(case.output)
                except BenchError as error:
                    fail(f"setup.{case.tag}", f"error: {error}")
                    continue
                loads = other_loads(cell_runner.cell, case.load, least)
                delay_runs[case.tag] = (loads, {
                    edge: [schedule.submit(delay_run, cell_runner, f"{case.tag}_{edge}_{index}",
                                           case.output, edge, case.slew, case.load, other)
                           for index, other in enumerate(loads)]
                    for edge in EDGES})

            # Decks that need Slipcq's figures, queued as those arrive
            for item in points + case_items:
                schedule.after(item.needs(slipcq),
                               lambda item=item: item.start_decks(schedule, slipcq))
            for item in written_items:
                schedule.after(item.needs(), lambda item=item: item.start_decks(schedule))
            for item in latch_items:
                schedule.after(item.needs(slipcq),
                               lambda item=item: item.start_decks(schedule, slipcq))
            for item in async_items:
                if item.tag in slipcq:
                    schedule.after([slipcq[item.tag]],
                                   lambda item=item: item.start_runs(schedule, slipcq))
            schedule.run()
    except OSError as error:
        fail("slipcq", f"error: {error}")

    # Slipcq's own runs of the first cell
    caps, cap_text = Figures(), ""
    if "slipcq_capacitance" in slipcq:
        caps, cap_text, result = capacitance_figures(slipcq_output(slipcq["slipcq_capacitance"]))
        record(result)
    for item in points:
        if item.slipcq is not None:
            record(item.slipcq)
        if item.values is not None and "slipcq_capacitance" in slipcq:
            item.values.update(caps)
            item.values.garbled.update(caps.garbled)
            (work / f"values_{item.request['edge']}.txt").write_text(item.text + cap_text)

    # Decks of the first cell
    checked = [item for item in points if item.values is not None and item.tccq is not None]
    cap = outcome_of(cap_future) if cap_future is not None else None
    if checked:
        show_caps(cap, say)
    for item in checked:
        values = item.values
        say(f"point: data slew {values['data_slew_ns']:g} ns, clock slew "
            f"{values['clock_slew_ns']:g} ns, data edge {values['edge']}")
        results += item.checks_of(cap, say)

    # Points of other cells
    for tag, case in points_left:
        _, result = point_figures(slipcq_output(slipcq[tag]),
                                  f"slipcq.{Path(case.cell).stem}.point.{case.request['edge']}",
                                  tag, case.request)
        record(result)
    for item in case_items:
        record(item.slipcq)
        if item.values is None:
            continue
        request = item.request
        say(f"point: {item.runner.cell.name}, data slew {request['data_slew_ns']:g} ns, "
            f"clock slew {request['clock_slew_ns']:g} ns, data edge {request['edge']}")
        results += item.checks_of(None, say)

    # Delays of other cells
    for case in case_delays:
        tag = f"slipcq_{case.tag}"
        if tag not in slipcq:
            continue
        stem = Path(case.cell).stem
        figures, result = delay_figures(slipcq_output(slipcq[tag]),
                                        f"slipcq.{stem}.delay.{case.output}", tag, case.output)
        record(result)
        if case.tag not in delay_runs:
            continue
        loads, runs = delay_runs[case.tag]
        say(f"delay: {stem} {case.output}, clock slew {case.slew:g} ns, load {case.load:g} pF")
        outcomes = {edge: [outcome_of(future) for future in futures]
                    for edge, futures in runs.items()}
        results += delay_checks(figures, case.output, outcomes, loads, say, f"{stem}.")

    # Written constraints of other cells
    for item in written_items:
        case = item.case
        request = case.request
        say(f"written: {Path(case.cell).stem} {case.pin} {case.constraint}, data slew "
            f"{request['data_slew_ns']:g} ns, clock slew {request['clock_slew_ns']:g} ns, "
            f"edge {request['edge']}")
        results += item.checks_of(say)

    # Clear and preset arcs of other cells
    for item in async_items:
        if item.slipcq is None:
            fail(item.name, "error: slipcq did not run")
        else:
            record(item.slipcq)
        case = item.case
        say(f"{item.arc.timing_type}: {Path(case.cell).stem} {case.related} to {case.output}, "
            f"slew {case.slew:g} ns, load {case.load:g} pF")
        results += item.checks_of(say)

    # Latch points
    for item in latch_items:
        case = item.case
        say(f"latch: {Path(case.cell).stem} {item.cell.data} against {item.cell.clock} falling, "
            f"data slew {case.data_slew:g} ns, clock slew {case.clock_slew:g} ns, values from "
            f"the {case.values}")
        results += item.checks_of(say)

    listed = sum(1 for result in results if result.listed)
    passed = sum(1 for result in results if result.passed)
    failed = len(results) - passed - listed
    if not results:
        failed = 1
    if listed:
        print(f"{listed} listed as left out, each with its pending row")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
