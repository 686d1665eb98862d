#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mapping.py -- flip-flop mapping of a test design with Yosys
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

DESIGN     = ROOT / "synth" / "counter.v"
TOP        = "counter"
MAP_SCRIPT = ROOT / "synth" / "map.tcl"

YOSYS_TIME_LIMIT = 300   # s for one library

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


def count_mapped(text, top, what="mapped netlist"):
    """Generic storage bits left, and library cell instances by type."""
    modules = parse_netlist(text, what)
    module = top_module(modules, top, what)
    library_cells = {name for name, body in modules.items()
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
            instances[kind] = instances.get(kind, 0) + 1
        elif kind not in ABC_GATES and kind not in IGNORED_TYPES:
            raise GateError(f"{what}: cell '{name}' has unknown type {kind}")
    return unmapped, instances


def judge(design_flops, unmapped, instances, cell):
    """Every flip-flop of the design on the chosen cell, and no other
    library cell used."""
    if design_flops <= 0:
        raise GateError("the design holds no flip-flops")
    return unmapped == 0 and instances == {cell: design_flops}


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


def flip_flop_cells(text, what="library"):
    """Cells with an ff group, and the reason each other clocked cell cannot
    hold a flip-flop."""
    library = parse_liberty(text, what)
    cells, broken = [], {}
    for cell in library.children("cell"):
        if len(cell.names) != 1:
            raise GateError(f"{what}: cell group without one name")
        name = cell.names[0]
        if cell.children("ff"):
            cells.append(name)
            continue
        # Clock gates keep their state in a statetable
        clocked = any(pin.attributes.get("clock") == "true" for pin in cell.children("pin"))
        other_state = (cell.children("latch") or cell.children("statetable") or
                       "clock_gating_integrated_cell" in cell.attributes)
        if clocked and not other_state:
            broken[name] = "clock pin without an ff or latch group"
    return cells, broken


# ----------------------------------------------------------------------------
# Yosys run
# ----------------------------------------------------------------------------
def yosys_environment(liberty, dont_use, generic, mapped):
    environment = dict(os.environ)
    # abc can hang under a long TMPDIR, so give it the system default when unset
    if not environment.get("TMPDIR"):
        environment["TMPDIR"] = "/tmp"
    environment.update({
        "SLIPCQ_DESIGN":   str(DESIGN),
        "SLIPCQ_TOP":      TOP,
        "SLIPCQ_LIBERTY":  str(liberty),
        "SLIPCQ_DONT_USE": " ".join(dont_use),
        "SLIPCQ_GENERIC":  str(generic),
        "SLIPCQ_MAPPED":   str(mapped),
    })
    return environment


def first_error(output):
    for line in output.splitlines():
        if line.startswith("ERROR:"):
            return line.strip()
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def map_library(yosys, liberty, dont_use=()):
    """Flip-flops of the design, generic storage bits left and library cell
    instances by type, with the cells in dont_use barred."""
    if not liberty.is_file():
        raise GateError("library not found")
    for needed in (DESIGN, MAP_SCRIPT):
        if not needed.is_file():
            raise GateError(f"{needed.relative_to(ROOT)} not found")

    with tempfile.TemporaryDirectory(prefix="mapping.") as folder:
        generic = Path(folder) / "generic.json"
        mapped = Path(folder) / "mapped.json"
        try:
            result = subprocess.run(
                [yosys, "-q", "-c", str(MAP_SCRIPT)],
                env=yosys_environment(liberty.resolve(), dont_use, generic, mapped),
                cwd=folder, capture_output=True, text=True,
                timeout=YOSYS_TIME_LIMIT)
        except FileNotFoundError:
            raise GateError(f"yosys '{yosys}' not found") from None
        except subprocess.TimeoutExpired:
            raise GateError(f"yosys ran past {YOSYS_TIME_LIMIT} s") from None
        if result.returncode != 0:
            raise GateError(f"yosys failed with status {result.returncode}: "
                            f"{first_error(result.stdout + result.stderr)}")
        for written in (generic, mapped):
            if not written.is_file():
                raise GateError(f"yosys wrote no {written.name}")

        design_flops = count_generic(generic.read_text(), TOP)
        unmapped, instances = count_mapped(mapped.read_text(), TOP)
    return design_flops, unmapped, instances


def shown(instances):
    return ",".join(f"{kind}:{count}" for kind, count in sorted(instances.items())) or "none"


def map_cell(yosys, liberty, cell, others):
    """Result line of one cell, the library's other flip-flops barred."""
    try:
        design_flops, unmapped, instances = map_library(yosys, liberty, others)
        verdict = judge(design_flops, unmapped, instances, cell)
    except GateError as error:
        print(f"mapping: {liberty}: {cell}: {error}", file=sys.stderr)
        return False, f"FAIL mapping {liberty} {cell} unmapped=- mapped=-"
    if not verdict:
        print(f"mapping: {liberty}: {cell}: design holds {design_flops} flip-flops, "
              f"library cells used {shown(instances)}", file=sys.stderr)
    return verdict, (f"{'PASS' if verdict else 'FAIL'} mapping {liberty} {cell} "
                     f"unmapped={unmapped} mapped={instances.get(cell, 0)}")


# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Map the test design onto each flip-flop cell of each library.")
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--yosys", default="yosys")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    passed = 0
    failed = 0

    for liberty in options.libraries:
        try:
            text = liberty.read_text()
            cells, broken = flip_flop_cells(text, str(liberty))
            if not cells and not broken:
                raise GateError("no cell with an ff group")
        except (OSError, UnicodeDecodeError, GateError) as error:
            print(f"mapping: {liberty}: {error}", file=sys.stderr)
            print(f"FAIL mapping {liberty} - unmapped=- mapped=-")
            failed += 1
            continue

        for cell, reason in broken.items():
            print(f"mapping: {liberty}: {cell}: {reason}", file=sys.stderr)
            print(f"FAIL mapping {liberty} {cell} unmapped=- mapped=-")
            failed += 1
        for cell in cells:
            others = [other for other in cells if other != cell]
            verdict, line = map_cell(options.yosys, liberty, cell, others)
            print(line)
            passed += verdict
            failed += not verdict

    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
