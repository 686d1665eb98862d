#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mapping.py -- flip-flop and latch mapping of the test designs with Yosys
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

MAP_SCRIPT     = ROOT / "synth" / "map.tcl"
PENDING        = ROOT / "signoff" / "pending"
PENDING_PREFIX = "slipcq:mapping:"

YOSYS_TIME_LIMIT = 300   # s for one run


class Design:
    def __init__(self, file_name, top, storage="ff", needs=()):
        self.path = ROOT / "synth" / file_name
        self.top = top
        self.storage = storage
        self.needs = needs


# Test designs, each mapped onto every cell whose storage group is of the
# design's kind and has the attributes it needs
DESIGNS = (
    Design("counter.v",    "counter"),
    Design("set_clear.v",  "set_clear", needs=("clear", "preset")),
    Design("latch_bank.v", "latch_bank", storage="latch"),
)
STORAGE_GROUPS = ("ff", "latch")

# Cells, with their storage group, that every library given must hold,
# unless the pending list leaves them out of the library's folder
REQUIRED_CELLS = {"sg13g2_dlhq_1": "latch"}

# Yosys refusal that makes a cell miss rather than fail
LEGALIZE_RE = re.compile(r"^ERROR: .* cannot be legalized")

# abc -g gate set, NOT and BUF included
ABC_GATES = {
    "$_AND_", "$_NAND_", "$_OR_", "$_NOR_", "$_XOR_", "$_XNOR_",
    "$_ANDNOT_", "$_ORNOT_", "$_MUX_", "$_NOT_", "$_BUF_",
}
IGNORED_TYPES = {"$scopeinfo"}

# Generic storage left by synth or by a failed mapping
FINE_STORAGE_RE = re.compile(
    r"\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|"
    r"DLATCH|DLATCHSR|SR|FF)_[A-Z0-9]*_?")
COARSE_STORAGE = {
    "$dff", "$dffe", "$adff", "$adffe", "$sdff", "$sdffe", "$sdffce",
    "$dffsr", "$dffsre", "$aldff", "$aldffe", "$dlatch", "$adlatch",
    "$dlatchsr", "$sr", "$ff",
}
MEMORY_TYPES = {"$mem", "$mem_v2"}


class GateError(Exception):
    pass


class Miss(Exception):
    """Yosys ran and could not put the design's storage on the cell."""


# ----------------------------------------------------------------------------
# Netlist counts
# ----------------------------------------------------------------------------
def parameter_value(cell, name, what):
    text = cell.get("parameters", {}).get(name)
    if isinstance(text, int):
        return text
    if not isinstance(text, str) or not re.fullmatch(r"[01]+", text):
        raise GateError(f"{what}: parameter {name} '{text}' is not a binary number")
    return int(text, 2)


def storage_bits(cell, what):
    kind = cell["type"]
    if FINE_STORAGE_RE.fullmatch(kind):
        return 1
    if kind in COARSE_STORAGE:
        return parameter_value(cell, "WIDTH", what)
    if kind in MEMORY_TYPES:
        return parameter_value(cell, "WIDTH", what) * parameter_value(cell, "SIZE", what)
    return 0


def top_module(modules, top, what):
    module = modules.get(top)
    if not isinstance(module, dict) or not isinstance(module.get("cells"), dict):
        raise GateError(f"{what}: no module '{top}' with cells")
    return module


def is_blackbox(module):
    flag = module.get("attributes", {}).get("blackbox", 0)
    if isinstance(flag, str):
        return bool(re.fullmatch(r"0*1", flag))
    return flag == 1


def parse_netlist(text, what):
    try:
        netlist = json.loads(text)
    except json.JSONDecodeError as error:
        raise GateError(f"{what}: not a JSON netlist ({error})") from None
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict):
        raise GateError(f"{what}: no modules")
    return modules


def count_generic(text, top, what="generic netlist"):
    """Storage bits of the design before mapping."""
    module = top_module(parse_netlist(text, what), top, what)
    bits = 0
    for name, cell in module["cells"].items():
        if not isinstance(cell, dict) or not isinstance(cell.get("type"), str):
            raise GateError(f"{what}: cell '{name}' has no type")
        bits += storage_bits(cell, f"{what} cell '{name}'")
    return bits


def input_ports(module, kind, what):
    ports = module.get("ports")
    if not isinstance(ports, dict):
        raise GateError(f"{what}: library cell {kind} has no ports")
    return [port for port, body in ports.items()
            if isinstance(body, dict) and body.get("direction") == "input"]


def check_inputs(cell, name, ports, ties, what):
    """Every input of a library cell instance driven, and each tied pin at
    its level."""
    connections = cell.get("connections")
    if not isinstance(connections, dict):
        raise GateError(f"{what}: cell '{name}' has no connections")
    for port in ties:
        if port not in ports:
            raise GateError(f"{what}: tied pin {port} is not an input of cell '{name}'")
    for port in ports:
        bits = connections.get(port)
        if not isinstance(bits, list) or not bits or any(bit in ("x", "z") for bit in bits):
            raise GateError(f"{what}: input {port} of cell '{name}' is not driven")
        if port in ties and bits != [str(ties[port])] * len(bits):
            raise GateError(f"{what}: input {port} of cell '{name}' is not tied to {ties[port]}")


def count_mapped(text, top, ties=None, what="mapped netlist"):
    """Generic storage bits left, and library cell instances by type. Every
    input of a library cell must be driven, and ties gives the pins of each
    cell type that must be held at a level."""
    ties = ties or {}
    modules = parse_netlist(text, what)
    module = top_module(modules, top, what)
    library_cells = {name: body for name, body in modules.items()
                     if isinstance(body, dict) and is_blackbox(body)}
    if not library_cells:
        raise GateError(f"{what}: no library cells were read")

    unmapped = 0
    instances = {}
    for name, cell in module["cells"].items():
        if not isinstance(cell, dict) or not isinstance(cell.get("type"), str):
            raise GateError(f"{what}: cell '{name}' has no type")
        kind = cell["type"]
        bits = storage_bits(cell, f"{what} cell '{name}'")
        if bits:
            unmapped += bits
        elif kind in library_cells:
            ports = input_ports(library_cells[kind], kind, what)
            check_inputs(cell, name, ports, ties.get(kind, {}), what)
            instances[kind] = instances.get(kind, 0) + 1
        elif kind not in ABC_GATES and kind not in IGNORED_TYPES:
            raise GateError(f"{what}: cell '{name}' has unknown type {kind}")
    return unmapped, instances


def judge(design_bits, unmapped, instances, cell):
    """Every flip-flop or latch of the design on the chosen cell, and no
    other library cell used."""
    if design_bits <= 0:
        raise GateError("the design holds no flip-flops or latches")
    return unmapped == 0 and instances == {cell: design_bits}


# ----------------------------------------------------------------------------
# Liberty cells
# ----------------------------------------------------------------------------
LIBERTY_TOKEN_RE = re.compile(
    r'\s+|/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"\\]+', re.S)
PUNCTUATION = set("{}();:,")


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def liberty_tokens(text, what):
    tokens = []
    position = 0
    while position < len(text):
        match = LIBERTY_TOKEN_RE.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise GateError(f"{what}:{line}: unreadable text")
        token = match.group()
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        tokens.append(token)
    return tokens


def unquoted(token):
    return token[1:-1] if token.startswith('"') and token.endswith('"') else token


def parse_liberty(text, what="library"):
    """The library group with its groups and simple attributes. Complex
    attributes are passed over."""
    tokens = liberty_tokens(text, what)
    root = Group("", [])
    stack = [root]
    index = 0

    def take():
        nonlocal index
        if index >= len(tokens):
            raise GateError(f"{what}: ends inside a statement")
        index += 1
        return tokens[index - 1]

    while index < len(tokens):
        token = take()
        if token == "}":
            if len(stack) == 1:
                raise GateError(f"{what}: '}}' without its group")
            stack.pop()
            continue
        if token in PUNCTUATION:
            raise GateError(f"{what}: unexpected '{token}'")

        after = take()
        if after == ":":
            value = []
            while True:
                part = take()
                if part == ";":
                    break
                if part in PUNCTUATION:
                    raise GateError(f"{what}: attribute '{token}' has no ';'")
                value.append(unquoted(part))
            stack[-1].attributes[token] = " ".join(value)
        elif after == "(":
            names = []
            while True:
                part = take()
                if part == ")":
                    break
                if part in PUNCTUATION - {","}:
                    raise GateError(f"{what}: '{token}' has no ')'")
                if part != ",":
                    names.append(unquoted(part))
            end = take()
            if end == "{":
                group = Group(token, names)
                stack[-1].groups.append(group)
                stack.append(group)
            elif end != ";":
                raise GateError(f"{what}: '{token} (...)' is followed by '{end}'")
        else:
            raise GateError(f"{what}: '{token}' is followed by '{after}'")

    if len(stack) != 1:
        raise GateError(f"{what}: {len(stack) - 1} groups are not closed")
    libraries = root.children("library")
    if len(libraries) != 1 or len(root.groups) != 1:
        raise GateError(f"{what}: not one library group")
    return libraries[0]


def storage_group(cell):
    """The cell's one ff or latch group, or None"""
    groups = [group for kind in STORAGE_GROUPS for group in cell.children(kind)]
    return groups[0] if len(groups) == 1 else None


def storage_cells(text, what="library"):
    """Cell groups with one ff or latch group, and the reason each other
    clocked or storing cell cannot be mapped."""
    library = parse_liberty(text, what)
    cells, broken = [], {}
    for cell in library.children("cell"):
        if len(cell.names) != 1:
            raise GateError(f"{what}: cell group without one name")
        name = cell.names[0]
        groups = sum(len(cell.children(kind)) for kind in STORAGE_GROUPS)
        if groups > 1:
            broken[name] = f"{groups} ff and latch groups where one is expected"
            continue
        if groups == 1:
            cells.append(cell)
            continue
        # Clock gates keep their state in a statetable
        clocked = any(pin.attributes.get("clock") == "true" for pin in cell.children("pin"))
        other_state = (cell.children("statetable") or
                       "clock_gating_integrated_cell" in cell.attributes)
        if clocked and not other_state:
            broken[name] = "clock pin without an ff or latch group"
    return cells, broken


def one_group(parent, kind, what):
    groups = parent.children(kind)
    if len(groups) != 1:
        raise GateError(f"{what}: {len(groups)} {kind} groups where one is expected")
    return groups[0]


def pin_groups(parent, what):
    pins = {}
    for pin in parent.children("pin"):
        if len(pin.names) != 1 or pin.names[0] in pins:
            raise GateError(f"{what}: pin group without one name of its own")
        pins[pin.names[0]] = pin
    return pins


# ----------------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------------
FUNCTION_TOKEN_RE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!'*&+|^()])")
OPERAND_START = set("!(01")


class Function:
    """Boolean function of a Liberty attribute. Precedence from high to low:
    ' and !, then ^, then * & and a blank, then + and |."""

    def __init__(self, text, what):
        self.text = text
        self.what = what
        self.tokens = []
        position = 0
        while text[position:].strip():
            match = FUNCTION_TOKEN_RE.match(text, position)
            if not match:
                raise GateError(f"{what}: '{text}' is not a function")
            self.tokens.append(match.group(1))
            position = match.end()
        self.index = 0
        self.names = set()
        self.tree = self.either()
        if self.index != len(self.tokens):
            raise GateError(f"{what}: '{text}' has text after its end")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise GateError(f"{self.what}: '{self.text}' ends early")
        self.index += 1
        return token

    def either(self):
        tree = self.both()
        while self.peek() in ("+", "|"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while True:
            token = self.peek()
            if token in ("*", "&"):
                self.take()
            elif token is None or not (token[0].isalpha() or token[0] == "_"
                                       or token in OPERAND_START):
                return tree
            tree = ("and", tree, self.differ())

    def differ(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        token = self.take()
        if token == "(":
            tree = self.either()
            if self.take() != ")":
                raise GateError(f"{self.what}: '{self.text}' has no ')'")
            return tree
        if token in ("0", "1"):
            return ("constant", token == "1")
        if token[0].isalpha() or token[0] == "_":
            self.names.add(token)
            return ("name", token)
        raise GateError(f"{self.what}: '{self.text}' has '{token}' where a name is expected")

    def value(self, values, tree=None):
        tree = tree or self.tree
        kind = tree[0]
        if kind == "constant":
            return tree[1]
        if kind == "name":
            return values[tree[1]]
        if kind == "not":
            return not self.value(values, tree[1])
        first, second = self.value(values, tree[1]), self.value(values, tree[2])
        if kind == "and":
            return first and second
        if kind == "or":
            return first or second
        return first != second


def same_function(first, second, state, held):
    """Whether two next-state functions agree at every input, with the pins
    in held at their levels. state names the stored value and its
    complement."""
    negated = state[1]
    free = sorted((first.names | second.names) - set(held) - {negated})
    for levels in range(1 << len(free)):
        values = {name: bool(levels >> index & 1) for index, name in enumerate(free)}
        values.update({name: bool(level) for name, level in held.items()})
        values[negated] = not values.get(state[0], False)
        if first.value(values) != second.value(values):
            return False
    return True


# ----------------------------------------------------------------------------
# Scan cells
# ----------------------------------------------------------------------------
# Idle level of a scan enable, by its test_cell signal_type
SCAN_ENABLES = {"test_scan_enable": 0, "test_scan_enable_inverted": 1}
SCAN_INPUTS  = {"test_scan_in", "test_scan_in_inverted"}
FF_CONTROLS  = ("clocked_on", "clear", "preset", "clear_preset_var1", "clear_preset_var2")


class ScanView:
    def __init__(self, cell, text, ff, ties):
        self.cell = cell
        self.text = text
        self.ff = ff
        self.ties = ties

    def shown(self):
        return ",".join(f"{pin}:{level}" for pin, level in sorted(self.ties.items()))


def squeezed(text):
    return re.sub(r"\s+", "", text or "")


def scan_ties(test_pins, pins, what):
    """Scan pins of a test_cell and the level each is tied to. The scan
    data pins are tied low, which the idle scan enable makes a don't-care."""
    ties = {}
    enables = 0
    for name, pin in test_pins.items():
        kind = pin.attributes.get("signal_type")
        if kind is None or pins[name].attributes.get("direction") != "input":
            continue
        if kind in SCAN_ENABLES:
            ties[name] = SCAN_ENABLES[kind]
            enables += 1
        elif kind in SCAN_INPUTS:
            ties[name] = 0
        else:
            raise GateError(f"{what}: input {name} has signal_type {kind}, "
                            f"which this gate does not tie")
    if enables != 1:
        raise GateError(f"{what}: {enables} scan enables where one is expected")
    return ties


def view_text(name, cell, pins, ff, ties):
    """Library with the one cell, its scan pins left out and its test_cell
    storage group in place of its own."""
    lines = ["library (slipcq_mapping_view) {", f"  cell ({name}) {{"]
    for key in ("area", "dont_use"):
        if key in cell.attributes:
            lines.append(f"    {key} : {cell.attributes[key]};")
    for pin_name, pin in pins.items():
        if pin_name in ties:
            continue
        lines.append(f"    pin ({pin_name}) {{")
        lines.append(f"      direction : {pin.attributes['direction']};")
        if pin.attributes.get("clock") == "true":
            lines.append("      clock : true;")
        if "function" in pin.attributes:
            lines.append(f"      function : \"{pin.attributes['function']}\";")
        lines.append("    }")
    lines.append(f"    ff ({','.join(ff.names)}) {{")
    for key, value in ff.attributes.items():
        lines.append(f"      {key} : \"{value}\";")
    lines += ["    }", "  }", "}"]
    return "\n".join(lines) + "\n"


def scan_view(cell, what="cell"):
    """The cell as dfflibmap can take it, from its test_cell group, or None
    for a cell without one. The test_cell must describe the cell's own
    storage with the scan enable idle."""
    name = cell.names[0]
    what = f"{what} {name}"
    if not cell.children("test_cell"):
        return None
    test = one_group(cell, "test_cell", what)
    pins = pin_groups(cell, what)
    test_pins = pin_groups(test, f"{what} test_cell")
    for pin_name, pin in pins.items():
        if pin.attributes.get("direction") not in ("input", "output", "inout", "internal"):
            raise GateError(f"{what}: pin {pin_name} has no direction")
    for pin_name in test_pins:
        if pin_name not in pins:
            raise GateError(f"{what}: test_cell pin {pin_name} is not a pin of the cell")
    ties = scan_ties(test_pins, pins, f"{what} test_cell")

    ff = one_group(cell, "ff", what)
    test_ff = one_group(test, "ff", f"{what} test_cell")
    if len(ff.names) != 2 or test_ff.names != ff.names:
        raise GateError(f"{what}: test_cell ff ({','.join(test_ff.names)}) "
                        f"is not ff ({','.join(ff.names)})")
    for key in FF_CONTROLS:
        if squeezed(ff.attributes.get(key)) != squeezed(test_ff.attributes.get(key)):
            raise GateError(f"{what}: test_cell ff {key} differs from the cell's")

    known = set(pins) | set(ff.names)
    functions = []
    for group, where in ((ff, what), (test_ff, f"{what} test_cell")):
        if "next_state" not in group.attributes:
            raise GateError(f"{where}: ff without next_state")
        function = Function(group.attributes["next_state"], f"{where} next_state")
        unknown = function.names - known
        if unknown:
            raise GateError(f"{where}: next_state names {', '.join(sorted(unknown))}, "
                            f"which are not pins")
        functions.append(function)
    if functions[1].names & set(ties):
        raise GateError(f"{what}: test_cell next_state depends on a scan pin")
    if not same_function(functions[0], functions[1], ff.names, ties):
        raise GateError(f"{what}: next_state with "
                        f"{' '.join(f'{pin}={level}' for pin, level in sorted(ties.items()))} "
                        f"is not the test_cell's '{test_ff.attributes['next_state']}'")
    return ScanView(name, view_text(name, cell, pins, test_ff, ties), test_ff, ties)


# ----------------------------------------------------------------------------
# Yosys run
# ----------------------------------------------------------------------------
def yosys_environment(design, liberty, map_liberty, dont_use, view, generic, mapped):
    environment = dict(os.environ)
    # abc can hang under a long TMPDIR, so give it the system default when unset
    if not environment.get("TMPDIR"):
        environment["TMPDIR"] = "/tmp"
    environment.update({
        "SLIPCQ_DESIGN":      str(design.path),
        "SLIPCQ_TOP":         design.top,
        "SLIPCQ_LIBERTY":     str(liberty),
        "SLIPCQ_MAP_LIBERTY": str(map_liberty),
        "SLIPCQ_DONT_USE":    " ".join(dont_use),
        "SLIPCQ_TIE_CELL":    view.cell if view else "",
        "SLIPCQ_TIE":         " ".join(f"{pin} {level}" for pin, level in
                                       sorted(view.ties.items())) if view else "",
        "SLIPCQ_GENERIC":     str(generic),
        "SLIPCQ_MAPPED":      str(mapped),
    })
    return environment


def first_error(output):
    for line in output.splitlines():
        if line.startswith("ERROR:"):
            return line.strip()
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def map_library(yosys, liberty, design, dont_use=(), view=None):
    """Storage bits of the design, generic storage bits left and library
    cell instances by type, with the cells in dont_use barred. With a scan
    view, dfflibmap reads the view and the view's scan pins are tied."""
    if not liberty.is_file():
        raise GateError("library not found")
    for needed in (design.path, MAP_SCRIPT):
        if not needed.is_file():
            raise GateError(f"{needed.relative_to(ROOT)} not found")

    with tempfile.TemporaryDirectory(prefix="mapping.") as folder:
        generic = Path(folder) / "generic.json"
        mapped = Path(folder) / "mapped.json"
        map_liberty = liberty.resolve()
        if view:
            map_liberty = Path(folder) / "view.lib"
            map_liberty.write_text(view.text)
        environment = yosys_environment(design, liberty.resolve(), map_liberty, dont_use,
                                        view, generic, mapped)
        try:
            result = subprocess.run(
                [yosys, "-q", "-c", str(MAP_SCRIPT)], env=environment,
                cwd=folder, capture_output=True, text=True, timeout=YOSYS_TIME_LIMIT)
        except FileNotFoundError:
            raise GateError(f"yosys '{yosys}' not found") from None
        except subprocess.TimeoutExpired:
            raise GateError(f"yosys ran past {YOSYS_TIME_LIMIT} s") from None
        if result.returncode != 0:
            error = first_error(result.stdout + result.stderr)
            if result.returncode == 1 and LEGALIZE_RE.match(error):
                raise Miss(error)
            raise GateError(f"yosys failed with status {result.returncode}: {error}")
        for written in (generic, mapped):
            if not written.is_file():
                raise GateError(f"yosys wrote no {written.name}")

        design_bits = count_generic(generic.read_text(), design.top)
        ties = {view.cell: view.ties} if view else {}
        unmapped, instances = count_mapped(mapped.read_text(), design.top, ties)
    return design_bits, unmapped, instances


def shown(instances):
    return ",".join(f"{kind}:{count}" for kind, count in sorted(instances.items())) or "none"


def map_cell(yosys, liberty, cell, design, others, view=None):
    """Outcome of one design on one cell, the library's other flip-flops
    and latches barred: pass, miss (Yosys left storage off the cell) or
    fail, with the counts of the result line."""
    where = f"mapping: {liberty}: {cell}: {design.top}"
    try:
        design_bits, unmapped, instances = map_library(yosys, liberty, design, others, view)
        verdict = judge(design_bits, unmapped, instances, cell)
    except Miss as error:
        print(f"{where}: {error}", file=sys.stderr)
        return "miss", "unmapped=- mapped=-"
    except GateError as error:
        print(f"{where}: {error}", file=sys.stderr)
        return "fail", "unmapped=- mapped=-"
    counts = f"unmapped={unmapped} mapped={instances.get(cell, 0)}"
    if verdict:
        return "pass", counts
    print(f"{where}: design holds {design_bits} {design.storage} bits, {unmapped} left "
          f"unmapped, library cells used {shown(instances)}", file=sys.stderr)
    return ("miss" if unmapped else "fail"), counts


# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------
CELL_NAME_RE = re.compile(r"[A-Za-z0-9_]+")


def read_pending(text, what="pending list"):
    """Cells whose miss is listed, from rows keyed slipcq:mapping:<cell>,
    and (folder, cell) pairs of a required cell left out of the libraries
    in a folder, from rows keyed slipcq:mapping:<folder>/<cell>. Every other
    line must still read as 'KEY reason' or as a comment."""
    misses, left_out = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) != 2:
            raise GateError(f"{what}:{number}: not 'KEY reason'")
        key = parts[0]
        if not key.startswith(PENDING_PREFIX):
            continue
        folder, slash, cell = key[len(PENDING_PREFIX):].rpartition("/")
        if not CELL_NAME_RE.fullmatch(cell) or (slash and not folder.strip("/")):
            raise GateError(f"{what}:{number}: '{key}' does not name one cell")
        if slash and cell not in REQUIRED_CELLS:
            raise GateError(f"{what}:{number}: {key} leaves out {cell}, which no library "
                            f"must hold")
        rows, entry = (left_out, (folder, cell)) if slash else (misses, cell)
        if entry in rows:
            raise GateError(f"{what}:{number}: {key} is given twice")
        rows[entry] = parts[1]
    return misses, left_out


def folder_key(liberty):
    """Folder of a library as a pending row names it, from the project root
    when the library lies inside the project"""
    folder = Path(liberty).resolve().parent
    try:
        return folder.relative_to(ROOT).as_posix()
    except ValueError:
        return folder.as_posix()


# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------
def designs_for(group):
    return [design for design in DESIGNS
            if design.storage == group.kind and
            all(key in group.attributes for key in design.needs)]


class Gate:
    """Result lines over every library, and the cells seen, missing, failing
    and left out, which decide whether each pending row stands."""

    def __init__(self, yosys, listed, left_out=None):
        self.yosys = yosys
        self.listed = listed
        self.left_out = left_out or {}
        self.passed = 0
        self.failed = 0
        self.missed = 0
        self.seen = set()
        self.missing = set()
        self.failing = set()
        self.folders = set()
        self.absent = set()

    def line(self, status, text):
        print(f"{status} mapping {text}")
        self.passed += status == "PASS"
        self.failed += status == "FAIL"
        self.missed += status == "MISS"

    def fail_cell(self, liberty, name, message):
        print(f"mapping: {liberty}: {message}", file=sys.stderr)
        self.line("FAIL", f"{liberty} {name} - unmapped=- mapped=-")
        self.failing.add(name)

    def library(self, liberty):
        try:
            cells, broken = storage_cells(liberty.read_text(), str(liberty))
            if not cells and not broken:
                raise GateError("no cell with an ff or latch group")
        except (OSError, UnicodeDecodeError, GateError) as error:
            print(f"mapping: {liberty}: {error}", file=sys.stderr)
            self.line("FAIL", f"{liberty} - - unmapped=- mapped=-")
            return

        self.seen.update(broken)
        for name, reason in broken.items():
            self.fail_cell(liberty, name, f"{name}: {reason}")

        names = [cell.names[0] for cell in cells]
        self.seen.update(names)
        for cell, name in zip(cells, names):
            try:
                view = scan_view(cell)
            except GateError as error:
                self.fail_cell(liberty, name, error)
                continue
            others = [other for other in names if other != name]
            tied = f" tied={view.shown()}" if view else ""
            for design in designs_for(view.ff if view else storage_group(cell)):
                outcome, counts = map_cell(self.yosys, liberty, name, design, others, view)
                if outcome == "pass":
                    status = "PASS"
                elif outcome == "miss":
                    self.missing.add(name)
                    status = "MISS" if name in self.listed else "FAIL"
                else:
                    self.failing.add(name)
                    status = "FAIL"
                self.line(status, f"{liberty} {name} {design.top} {counts}{tied}")

        kinds = {name: storage_group(cell).kind for cell, name in zip(cells, names)}
        self.required(liberty, kinds, broken)

    def required(self, liberty, kinds, broken):
        """A required cell that the library lacks fails, unless a row leaves
        it out of the library's folder. kinds gives the storage group of each
        cell that can be mapped."""
        folder = folder_key(liberty)
        self.folders.add(folder)
        for name, kind in REQUIRED_CELLS.items():
            if name in broken:
                continue
            if name in kinds:
                if kinds[name] != kind:
                    self.fail_cell(liberty, name, f"{name} has a storage group of kind "
                                                  f"{kinds[name]}, not {kind}")
                continue
            self.absent.add((folder, name))
            key = f"{PENDING_PREFIX}{folder}/{name}"
            if (folder, name) in self.left_out:
                print(f"mapping: {liberty}: {name} is left out of {folder} by {key}",
                      file=sys.stderr)
                self.line("MISS", f"{liberty} {name} - unmapped=- mapped=-")
            else:
                print(f"mapping: {liberty}: no cell {name} with a {kind} group, and no {key} "
                      f"row leaves it out", file=sys.stderr)
                self.line("FAIL", f"{liberty} {name} - unmapped=- mapped=-")

    def stale_rows(self, pending):
        """A miss row stands only while its cell misses somewhere, and a
        left-out row only while a library of its folder lacks its cell."""
        stale = []
        for cell in sorted(set(self.listed) - self.missing):
            if cell not in self.seen:
                reason = "is in none of the libraries"
            elif cell in self.failing:
                reason = "fails where it does not map, and a row covers only a miss"
            else:
                reason = "maps in every library, so its row must be removed"
            stale.append((f"{PENDING_PREFIX}{cell}", cell, f"{cell} {reason}"))
        for folder, cell in sorted(set(self.left_out) - self.absent):
            if folder in self.folders:
                reason = f"every library read from {folder} holds {cell}, so the row must go"
            else:
                reason = f"no library was read from {folder}"
            stale.append((f"{PENDING_PREFIX}{folder}/{cell}", cell, reason))
        for key, cell, reason in stale:
            print(f"mapping: {pending}: {key}: {reason}", file=sys.stderr)
            self.line("FAIL", f"{pending} {cell} - unmapped=- mapped=-")

    def covering_rows(self):
        """Keys of the rows that cover a miss in this run"""
        keys = [f"{PENDING_PREFIX}{cell}" for cell in sorted(self.missing & set(self.listed))]
        keys += [f"{PENDING_PREFIX}{folder}/{cell}"
                 for folder, cell in sorted(self.absent & set(self.left_out))]
        return keys


def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Map the test designs onto each flip-flop and latch cell of each library.")
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--yosys", default="yosys")
    parser.add_argument("--pending", type=Path, default=PENDING,
                        help="pending list, whose slipcq:mapping rows list the cells that miss "
                             "and the required cells left out of a folder's libraries")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        listed, left_out = read_pending(options.pending.read_text(), str(options.pending))
    except (OSError, UnicodeDecodeError, GateError) as error:
        print(f"mapping: {options.pending}: {error}", file=sys.stderr)
        print(f"FAIL mapping {options.pending} - - unmapped=- mapped=-")
        print("0 passed, 1 failed")
        return 2

    gate = Gate(options.yosys, listed, left_out)
    for liberty in options.libraries:
        gate.library(liberty)
    gate.stale_rows(options.pending)

    if gate.missed:
        print(f"{gate.missed} listed misses ({', '.join(gate.covering_rows())})")
    print(f"{gate.passed} passed, {gate.failed} failed")
    return 0 if gate.failed == 0 and gate.passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
