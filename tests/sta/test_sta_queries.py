#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_sta_queries.py -- OpenSTA query scripts against library tables
# ----------------------------------------------------------------------------
import bisect
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT        = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONSTRAINTS = os.path.join(ROOT, "sta", "query_constraints.tcl")
DELAYS      = os.path.join(ROOT, "sta", "query_delays.tcl")
GARBLED     = os.path.join(ROOT, "tests", "cases", "sta", "garbled.lib")
KIT_LIB     = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                           "sg13g2_stdcell_typ_1p20V_25C.lib")

CELL        = "sg13g2_dfrbp_1"
CLOCK_PIN   = "CLK"
DATA_PIN    = "D"
OUTPUT_PINS = ["Q", "Q_N"]
LATCH       = "sg13g2_dlhq_1"
ENABLE_PIN  = "GATE"
BOUND       = 1e-5     # ns
TIME_LIMIT  = 300      # s for one OpenSTA run

# (data transition, clock transition) in ns
CONSTRAINT_POINTS = {
    "off_grid":      (0.2673, 0.8),
    "last_interval": (2.0, 2.0),
    "grid":          (0.51636, 1.263),
    "extrapolated":  (2.8, 0.01),
}

# (clock transition in ns, output load in pF)
DELAY_POINTS = {
    "off_grid":      (0.25, 0.05),
    "last_interval": (2.0, 0.25),
    "grid":          (0.3294, 0.0648),
    "extrapolated":  (0.01, 0.35),
}


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

TOKEN = re.compile(r'''
    (?P<skip>\s+|\\\r?\n|/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>[^\s{}():;,"\\]+)
''', re.VERBOSE | re.DOTALL)


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.children(kind) if group.args[:1] == [name]]
        if len(found) != 1:
            raise AssertionError(f"{len(found)} {kind} groups named {name} in {self.kind}")
        return found[0]


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise AssertionError(f"Liberty line {line}: unreadable text")
        position = match.end()
        if match.lastgroup == "string":
            tokens.append(("value", match.group()[1:-1]))
        elif match.lastgroup == "word":
            tokens.append(("value", match.group()))
        elif match.lastgroup == "punct":
            tokens.append(("punct", match.group()))
    return tokens


def parse_liberty(text):
    tokens = tokenize(text)
    index = 0

    def take(kind=None, value=None):
        nonlocal index
        if index >= len(tokens):
            raise AssertionError("Liberty text ends early")
        token = tokens[index]
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise AssertionError(f"Liberty token {token} where {kind} {value} was expected")
        index += 1
        return token[1]

    def peek(value):
        return index < len(tokens) and tokens[index] == ("punct", value)

    def statements(group):
        while not peek("}"):
            name = take("value")
            if peek(":"):
                take("punct", ":")
                group.attributes[name] = take("value")
                if peek(";"):
                    take("punct", ";")
                continue
            take("punct", "(")
            args = []
            while not peek(")"):
                args.append(take("value"))
                if peek(","):
                    take("punct", ",")
            take("punct", ")")
            if peek("{"):
                take("punct", "{")
                child = Group(name, args)
                statements(child)
                take("punct", "}")
                group.groups.append(child)
            else:
                group.complex[name] = args
                if peek(";"):
                    take("punct", ";")

    if take("value") != "library":
        raise AssertionError("Liberty text does not open with a library group")
    take("punct", "(")
    library = Group("library", [take("value")])
    take("punct", ")")
    take("punct", "{")
    statements(library)
    take("punct", "}")
    if index != len(tokens):
        raise AssertionError("Liberty text goes on after the library group")
    return library


def numbers(text):
    return [float(field) for field in text.split(",") if field.strip()]


class Table:
    """Two-axis table with its axes named by the template variables."""

    def __init__(self, library, group):
        template = library.child("lu_table_template", group.args[0])
        variables = [template.attributes.get("variable_1"),
                     template.attributes.get("variable_2")]
        axes = []
        for number in (1, 2):
            key = f"index_{number}"
            source = group.complex.get(key) or template.complex.get(key)
            if not source:
                raise AssertionError(f"table {group.kind} has no {key}")
            axes.append(numbers(source[0]))
        rows = [numbers(row) for row in group.complex["values"]]
        if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
            raise AssertionError(f"table {group.kind} values do not match its axes")
        self.variables = variables
        self.axes = axes
        self.rows = rows

    def lookup(self, **values):
        if set(values) != set(self.variables):
            raise AssertionError(f"table axes are {self.variables}, not {sorted(values)}")
        return bilinear(self.axes[0], self.axes[1], self.rows,
                        values[self.variables[0]], values[self.variables[1]])


# ----------------------------------------------------------------------------
# Reference interpolation
# ----------------------------------------------------------------------------

def interval(axis, x):
    if len(axis) < 2:
        raise AssertionError("axis needs two points")
    return min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)


def bilinear(axis_1, axis_2, rows, x, y):
    i = interval(axis_1, x)
    j = interval(axis_2, y)
    u = (x - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    v = (y - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


# ----------------------------------------------------------------------------
# Kit library and script runs
# ----------------------------------------------------------------------------

_library = None


def kit_library_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AssertionError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, KIT_LIB)
    if not os.path.isfile(path):
        raise AssertionError(f"kit library {KIT_LIB} is not under PDK_ROOT")
    return path


def kit_library():
    global _library
    if _library is None:
        with open(kit_library_path(), encoding="utf-8") as handle:
            _library = parse_liberty(handle.read())
    return _library


def timing_tables(pin_name, timing_type, cell_name=CELL, related=CLOCK_PIN):
    library = kit_library()
    cell = library.child("cell", cell_name)
    pin = cell.child("pin", pin_name)
    found = [timing for timing in pin.children("timing")
             if timing.attributes.get("related_pin") == related
             and timing.attributes.get("timing_type") == timing_type]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} {timing_type} groups on {cell_name}/{pin_name}")
    return {table.kind: Table(library, table) for table in found[0].groups}


def run_script(script, liberty, cell, points, **extra):
    if shutil.which("sta") is None:
        raise AssertionError("sta is not on PATH")
    env = dict(os.environ)
    for name in [key for key in env if key.startswith("STA_")]:
        del env[name]
    env.update({
        "STA_LIBERTY":   liberty,
        "STA_CELL":      cell,
        "STA_CLOCK_PIN": CLOCK_PIN,
        "STA_POINTS":    " ".join(f"{a!r},{b!r}" for a, b in points),
    })
    env.update(extra)
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script],
                          env=env, capture_output=True, text=True,
                          timeout=TIME_LIMIT, stdin=subprocess.DEVNULL)


def run_constraints(liberty, cell, points, **extra):
    return run_script(CONSTRAINTS, liberty, cell, points,
                      **{"STA_DATA_PIN": DATA_PIN, **extra})


def run_delays(liberty, cell, points, **extra):
    return run_script(DELAYS, liberty, cell, points,
                      **{"STA_OUTPUT_PINS": " ".join(OUTPUT_PINS), **extra})


def report_fields(line, keys):
    words = line.split()
    values = dict(zip(words[0::2], words[1::2]))
    if set(values) != set(keys) or len(words) != 2 * len(keys):
        raise AssertionError(f"unparsed line: {line}")
    return {key: float(value) for key, value in values.items()}


def expect_success(result):
    if result.returncode != 0:
        raise AssertionError(f"exit {result.returncode}: {result.stderr.strip()}")
    return result.stdout.splitlines()


def expect_failure(result, reason):
    if result.returncode == 0:
        raise AssertionError("script exited 0")
    reported = [line for line in result.stdout.splitlines()
                if line.startswith(("point ", "delay "))]
    if reported:
        raise AssertionError(f"failed run still reported: {reported[0]}")
    if reason not in result.stderr:
        raise AssertionError(f"message lacks '{reason}': {result.stderr.strip()!r}")


def close_enough(what, got, want):
    if abs(got - want) > BOUND:
        raise AssertionError(f"{what}: OpenSTA {got:.9g}, table {want:.9g}")


# ----------------------------------------------------------------------------
# Point placement
# ----------------------------------------------------------------------------

def on_grid(axis, x):
    return any(abs(x - knot) < 1e-12 for knot in axis)


def check_placement(name, axes, point):
    for axis, x in zip(axes, point):
        if name == "grid" and not on_grid(axis, x):
            raise AssertionError(f"{x} is not a knot of {axis}")
        if name in ("off_grid", "last_interval") and (on_grid(axis, x)
                                                      or not axis[0] < x < axis[-1]):
            raise AssertionError(f"{x} is not inside {axis} between knots")
        if name == "last_interval" and interval(axis, x) != len(axis) - 2:
            raise AssertionError(f"{x} is not in the last interval of {axis}")
        if name == "extrapolated" and axis[0] <= x <= axis[-1]:
            raise AssertionError(f"{x} lies inside {axis}")


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_reference_bilinear():
    axis_1 = [0.0, 1.0, 3.0]
    axis_2 = [0.0, 2.0, 4.0, 5.0]

    def plane(x, y):
        return 0.3 + 0.7 * x - 0.2 * y + 0.05 * x * y

    rows = [[plane(x, y) for y in axis_2] for x in axis_1]
    corners = [rows[0][0], rows[0][-1], rows[-1][0], rows[-1][-1]]
    assert len(set(corners)) == 4, "corners must all differ"
    for x, y in [(0.4, 1.3), (2.2, 4.6), (1.0, 2.0), (3.6, -0.5), (-0.3, 5.8)]:
        close_enough(f"plane at {x},{y}", bilinear(axis_1, axis_2, rows, x, y), plane(x, y))

    # raised knot moves the middle of its cell by a quarter
    rows[1][1] += 1.0
    mid = bilinear(axis_1, axis_2, rows, 0.5, 1.0)
    close_enough("bent surface", mid, plane(0.5, 1.0) + 0.25)


def constraint_test(name):
    data, clock = CONSTRAINT_POINTS[name]

    def test():
        setup = timing_tables(DATA_PIN, "setup_rising")
        hold = timing_tables(DATA_PIN, "hold_rising")
        check_placement(name, setup["rise_constraint"].axes, (data, clock))
        result = run_constraints(kit_library_path(), CELL, [(data, clock)])
        lines = expect_success(result)
        if len(lines) != 1 or not lines[0].startswith("point "):
            raise AssertionError(f"expected one point line, got {lines}")
        words = lines[0].split()
        if [float(word) for word in words[1:3]] != [data, clock]:
            raise AssertionError(f"unexpected line: {lines[0]}")
        fields = report_fields(" ".join(words[3:]),
                               ["setup_rise", "setup_fall", "hold_rise", "hold_fall"])
        for label, tables in (("setup", setup), ("hold", hold)):
            for edge in ("rise", "fall"):
                want = tables[f"{edge}_constraint"].lookup(
                    constrained_pin_transition=data, related_pin_transition=clock)
                close_enough(f"{label}_{edge}", fields[f"{label}_{edge}"], want)

    test.__name__ = f"test_constraints_{name}"
    return test


def delay_test(name):
    slew, load = DELAY_POINTS[name]

    def test():
        result = run_delays(kit_library_path(), CELL, [(slew, load)])
        lines = expect_success(result)
        if len(lines) != len(OUTPUT_PINS):
            raise AssertionError(f"expected {len(OUTPUT_PINS)} delay lines, got {lines}")
        for output, line in zip(OUTPUT_PINS, lines):
            words = line.split()
            if words[:2] != ["delay", output] or [float(w) for w in words[2:4]] != [slew, load]:
                raise AssertionError(f"unexpected line: {line}")
            tables = timing_tables(output, "rising_edge")
            check_placement(name, tables["cell_rise"].axes, (slew, load))
            keys = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
            fields = report_fields(" ".join(words[4:]), keys)
            for key in keys:
                want = tables[key].lookup(input_net_transition=slew,
                                          total_output_net_capacitance=load)
                close_enough(f"{output} {key}", fields[key], want)

    test.__name__ = f"test_delays_{name}"
    return test


# The latch's checks start on the closing GATE edge. OpenSTA reports its
# setup in the time borrowing section of a path to the opening edge.
def latch_constraint_test(name):
    data, clock = CONSTRAINT_POINTS[name]

    def test():
        setup = timing_tables(DATA_PIN, "setup_falling", LATCH, ENABLE_PIN)
        hold = timing_tables(DATA_PIN, "hold_falling", LATCH, ENABLE_PIN)
        check_placement(name, setup["rise_constraint"].axes, (data, clock))
        result = run_constraints(kit_library_path(), LATCH, [(data, clock)],
                                 STA_CLOCK_PIN=ENABLE_PIN)
        lines = expect_success(result)
        if len(lines) != 1 or not lines[0].startswith("point "):
            raise AssertionError(f"expected one point line, got {lines}")
        fields = report_fields(" ".join(lines[0].split()[3:]),
                               ["setup_rise", "setup_fall", "hold_rise", "hold_fall"])
        for label, tables in (("setup", setup), ("hold", hold)):
            for edge in ("rise", "fall"):
                want = tables[f"{edge}_constraint"].lookup(
                    constrained_pin_transition=data, related_pin_transition=clock)
                close_enough(f"latch {label}_{edge}", fields[f"{label}_{edge}"], want)

    test.__name__ = f"test_latch_constraints_{name}"
    return test


# GATE's arcs are clock arcs, and D's arcs through the open latch print in
# the same form when D is the related pin
def latch_delay_test(name):
    slew, load = DELAY_POINTS[name]

    def test():
        for related, timing_type, extra in (
                (ENABLE_PIN, "rising_edge", {}),
                (DATA_PIN, "combinational", {"STA_RELATED_PIN": DATA_PIN})):
            result = run_delays(kit_library_path(), LATCH, [(slew, load)],
                                STA_CLOCK_PIN=ENABLE_PIN, STA_OUTPUT_PINS="Q", **extra)
            lines = expect_success(result)
            if len(lines) != 1:
                raise AssertionError(f"expected one delay line from {related}, got {lines}")
            words = lines[0].split()
            if words[:2] != ["delay", "Q"] or [float(w) for w in words[2:4]] != [slew, load]:
                raise AssertionError(f"unexpected line: {lines[0]}")
            tables = timing_tables("Q", timing_type, LATCH, related)
            keys = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
            fields = report_fields(" ".join(words[4:]), keys)
            for key in keys:
                want = tables[key].lookup(input_net_transition=slew,
                                          total_output_net_capacitance=load)
                close_enough(f"{related} to Q {key}", fields[key], want)

    test.__name__ = f"test_latch_delays_{name}"
    return test


def test_latch_garbled_arcs_fail():
    # A setup typed as a flip-flop's is refused by OpenSTA's reader, a hold
    # so typed ends at the opening edge, and a D-to-Q group typed clear
    # prints no latch line
    with open(kit_library_path(), encoding="utf-8") as handle:
        text = handle.read()
    start = text.index(f"cell ({LATCH})")
    end = text.index("\n  cell (", start + 1)
    cell = text[start:end]
    cases = (
        (cell.replace("timing_type : setup_falling", "timing_type : setup_rising"),
         run_constraints, {"STA_CLOCK_PIN": ENABLE_PIN}, "is inconsistent with"),
        (cell.replace("timing_type : hold_falling", "timing_type : hold_rising"),
         run_constraints, {"STA_CLOCK_PIN": ENABLE_PIN}, "ends at the rise edge, not fall"),
        (cell.replace("timing_type : combinational", "timing_type : clear"),
         run_delays, {"STA_CLOCK_PIN": ENABLE_PIN, "STA_OUTPUT_PINS": "Q",
                      "STA_RELATED_PIN": DATA_PIN}, None),
    )
    with tempfile.TemporaryDirectory() as folder:
        for number, (changed, run, extra, reason) in enumerate(cases):
            if changed == cell:
                raise AssertionError(f"case {number} changes nothing")
            path = os.path.join(folder, f"latch_{number}.lib")
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(text[:start] + changed + text[end:])
            point = CONSTRAINT_POINTS["off_grid"] if run is run_constraints \
                else DELAY_POINTS["off_grid"]
            result = run(path, LATCH, [point], **extra)
            if reason is not None:
                expect_failure(result, reason)
            elif any(line.startswith("delay ") for line in result.stdout.splitlines()):
                raise AssertionError(f"a clear group printed a latch line: {result.stdout}")


def test_points_keep_order():
    points = [CONSTRAINT_POINTS["last_interval"], CONSTRAINT_POINTS["off_grid"]]
    lines = expect_success(run_constraints(kit_library_path(), CELL, points))
    echoed = [tuple(float(word) for word in line.split()[1:3]) for line in lines]
    if echoed != points:
        raise AssertionError(f"points came back as {echoed}")


def test_garbled_library_fails():
    point = [CONSTRAINT_POINTS["off_grid"]]
    expect_failure(run_constraints(GARBLED, CELL, point), "syntax error")
    expect_failure(run_delays(GARBLED, CELL, [DELAY_POINTS["off_grid"]]), "syntax error")


def test_missing_library_fails():
    with tempfile.TemporaryDirectory() as folder:
        missing = os.path.join(folder, "absent.lib")
        expect_failure(run_constraints(missing, CELL, [CONSTRAINT_POINTS["off_grid"]]),
                       "cannot read")
        expect_failure(run_delays(missing, CELL, [DELAY_POINTS["off_grid"]]), "cannot read")


def test_unknown_cell_fails():
    liberty = kit_library_path()
    expect_failure(run_constraints(liberty, "nokit_dff", [CONSTRAINT_POINTS["off_grid"]]),
                   "nokit_dff is not in")
    expect_failure(run_delays(liberty, "nokit_dff", [DELAY_POINTS["off_grid"]]),
                   "nokit_dff is not in")


def test_library_warning_fails():
    # Valid syntax with an undefined table template, which OpenSTA only warns about.
    text = """library (nokit_warned) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (nokit_dff) {
    ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (nokit_template) { values ("0.1"); }
        fall_constraint (nokit_template) { values ("0.1"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (nokit_template) { values ("0.2"); }
      }
    }
    pin (Q_N) { direction : output; function : "IQN"; }
  }
}
"""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "warned.lib")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        expect_failure(run_constraints(path, "nokit_dff", [CONSTRAINT_POINTS["off_grid"]]),
                       "Warning")
        expect_failure(run_delays(path, "nokit_dff", [DELAY_POINTS["off_grid"]]), "Warning")


def test_bad_arguments_fail():
    liberty = kit_library_path()
    point = [CONSTRAINT_POINTS["off_grid"]]
    cases = [
        (run_constraints, {"STA_POINTS": "0.2673"},           "not of the form"),
        (run_constraints, {"STA_POINTS": "0.2673,fast"},      "not a transition"),
        (run_constraints, {"STA_POINTS": "0.2673,-0.1"},      "not a transition"),
        (run_constraints, {"STA_POINTS": ""},                 "STA_POINTS is not set"),
        (run_constraints, {"STA_DATA_PIN": "NOKIT_PIN"},      "no input pin"),
        (run_delays,      {"STA_OUTPUT_PINS": "Q NOKIT_PIN"}, "no output pin"),
        (run_delays,      {"STA_OUTPUT_PINS": ""},            "STA_OUTPUT_PINS is not set"),
        (run_delays,      {"STA_CLOCK_PIN": "Q"},             "no input pin"),
    ]
    for run, extra, reason in cases:
        expect_failure(run(liberty, CELL, point, **extra), reason)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

TESTS = ([test_reference_bilinear]
         + [constraint_test(name) for name in CONSTRAINT_POINTS]
         + [delay_test(name) for name in DELAY_POINTS]
         + [latch_constraint_test(name) for name in CONSTRAINT_POINTS]
         + [latch_delay_test(name) for name in DELAY_POINTS]
         + [test_latch_garbled_arcs_fail]
         + [test_points_keep_order,
            test_garbled_library_fails,
            test_missing_library_fails,
            test_unknown_cell_fails,
            test_library_warning_fails,
            test_bad_arguments_fail])


def main():
    passed = failed = 0
    for test in TESTS:
        try:
            test()
        except Exception as error:  # every error is a failed test
            failed += 1
            print(f"FAIL {test.__name__}: {type(error).__name__}: {error}")
        else:
            passed += 1
            print(f"PASS {test.__name__}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
