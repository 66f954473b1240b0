#!/usr/bin/env python3
# ==============================================================================
# check_cdc.py   Clock-domain crossing check of a gate netlist
# ==============================================================================
"""Check that every flop of the receiving clock which takes data from another domain has its
D pin driven straight by a flop of the sending clock, with no gate between. A flop that takes
a pin named asynchronous (SLEEP by default) passes only with D on that pin, straight or through
the placement flow's port buffers, never through a gate that inverts or combines.

usage: python3 rtl/check_cdc.py NETLIST.v [--liberty LIB] [--from CLOCK] [--to CLOCK]
                                          [--async-input PORT ...]

NETLIST.v is a Yosys gate netlist (write_verilog -noattr -noexpr) of cells in LIB, by default
the kit's sg13g2_stdcell typical Liberty under $PDK_ROOT. Exits 0 when the check passes, 1
when a crossing fails it, 2 when the check cannot run.
"""
import argparse
import os
import re
import sys
from pathlib import Path

DEFAULT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CONSTANT = re.compile(r"^\d*'[bhdo][0-9a-fA-FxXzZ_]+$")


class CheckError(Exception):
    """The check cannot run: a missing file or a netlist it cannot read."""


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def liberty_groups(text):
    """Nested groups of a Liberty file as (kind, name, attributes, children)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    tokens = LIBERTY_TOKEN.findall(text)
    root = ("root", "", {}, [])
    stack = [root]
    i = 0
    while i < len(tokens):
        token = tokens[i]
        if token == "}":
            if len(stack) == 1:
                raise CheckError("Liberty: unbalanced '}'")
            stack.pop()
            i += 1
            continue
        if token == ";":
            i += 1
            continue
        following = tokens[i + 1] if i + 1 < len(tokens) else ""

        # simple attribute
        if following == ":":
            end = i + 2
            while end < len(tokens) and tokens[end] not in (";", "}"):
                end += 1
            stack[-1][2][token] = " ".join(tokens[i + 2:end]).strip('"')
            i = end
            continue

        # group or complex attribute
        if following == "(":
            end = i + 2
            while end < len(tokens) and tokens[end] != ")":
                end += 1
            if end == len(tokens):
                raise CheckError(f"Liberty: no ')' after {token}")
            args = " ".join(t for t in tokens[i + 2:end] if t != ",").strip('"')
            if end + 1 < len(tokens) and tokens[end + 1] == "{":
                group = (token, args, {}, [])
                stack[-1][3].append(group)
                stack.append(group)
                i = end + 2
            else:
                stack[-1][2].setdefault(token, args)
                i = end + 1
            continue
        raise CheckError(f"Liberty: cannot read near {' '.join(tokens[i:i + 6])!r}")
    if len(stack) != 1:
        raise CheckError("Liberty: a group is not closed")
    return root


def bare_pins(expression):
    return re.findall(r"[A-Za-z_]\w*", expression)


def liberty_cells(path):
    """Per cell: pin directions, and for a flop or latch its clock and data pins."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no Liberty file {path}")
    cells = {}
    for library in liberty_groups(path.read_text())[3]:
        for group in library[3]:
            if group[0] != "cell":
                continue
            cell = {"pins": {}, "functions": {}, "kind": "gate", "clock": None, "data": []}
            # a clock gate or any cell with a state table counts as a latch
            if "clock_gating_integrated_cell" in group[2]:
                cell["kind"] = "latch"
            for child in group[3]:
                kind, name, attributes = child[0], child[1], child[2]
                if kind == "pin":
                    cell["pins"][name] = attributes.get("direction", "")
                    if "function" in attributes:
                        cell["functions"][name] = attributes["function"]
                elif kind == "ff":
                    cell["kind"] = "flop"
                    cell["clock"] = attributes.get("clocked_on", "")
                    cell["data"] = sorted(set(bare_pins(attributes.get("next_state", ""))))
                elif kind in ("latch", "statetable") and cell["kind"] != "flop":
                    cell["kind"] = "latch"
            if cell["kind"] == "flop":
                cell["state_pins"] = {pin for pin, direction in cell["pins"].items()
                                      if direction == "output"}
            cells[group[1]] = cell
    if not cells:
        raise CheckError(f"{path}: no cells")
    return cells


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
class Netlist:
    def __init__(self):
        self.inputs = set()
        self.widths = {}
        self.instances = []
        self.alias = {}

    def net(self, name):
        """Nets are single bits; an alias written as 'assign a = b' makes a the same net as b."""
        seen = set()
        while name in self.alias and name not in seen:
            seen.add(name)
            name = self.alias[name]
        return name


def identifier(text):
    text = text.strip()
    if text.startswith("\\"):
        return text[1:].split()[0]
    return re.sub(r"\s+", "", text)


def bits(netlist, text):
    """One name per bit of a connection or an assignment side."""
    name = identifier(text)
    if CONSTANT.match(name):
        return ["<constant>"]
    if "{" in name or "}" in name:
        raise CheckError(f"netlist: concatenations are not read: {text.strip()}")
    if re.fullmatch(r"[^\[\]]+\[\d+\]", name):
        return [name]
    width = netlist.widths.get(name)
    if width is None:
        raise CheckError(f"netlist: undeclared net {name}")
    if width is True:
        return [name]
    high, low = width
    step = 1 if high >= low else -1
    return [f"{name}[{i}]" for i in range(high, low - step, -step)]


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no netlist {path}")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(modules) != 1:
        raise CheckError(f"{path}: expected one module, found {len(modules)}")
    netlist = Netlist()
    body = modules[0][2]

    # declarations first, since an assignment of a whole vector needs its width
    statements = [s.strip() for s in body.split(";") if s.strip()]
    for statement in statements:
        match = re.fullmatch(r"(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)",
                             statement, re.S)
        if not match:
            continue
        width = (int(match[3]), int(match[4])) if match[2] else True
        for name in (identifier(n) for n in match[5].split(",")):
            netlist.widths[name] = width
            if match[1] == "input":
                netlist.inputs.update(bits(netlist, name))

    for statement in statements:
        if re.match(r"(input|output|inout|wire)\b", statement):
            continue
        if statement.startswith("assign"):
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, re.S)
            if not match:
                raise CheckError(f"netlist: cannot read {statement[:80]!r}")
            left, right = bits(netlist, match[1]), bits(netlist, match[2])
            if right == ["<constant>"]:
                right = ["<constant>"] * len(left)
            if len(left) != len(right):
                raise CheckError(f"netlist: widths differ in {statement[:80]!r}")
            for a, b in zip(left, right):
                if a in netlist.alias:
                    raise CheckError(f"netlist: {a} is assigned twice")
                netlist.alias[a] = b
            continue
        match = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise CheckError(f"netlist: cannot read {statement[:80]!r}")
        connections = re.findall(r"\.(\w+)\s*\(([^()]*)\)", match[3])
        if len(connections) != len(re.findall(r"\.\s*\w+\s*\(", match[3])):
            raise CheckError(f"netlist: cannot read the pins of {match[2]}")
        pins = {}
        for pin, net in connections:
            if not net.strip():
                continue
            names = bits(netlist, net)
            if len(names) != 1:
                raise CheckError(f"netlist: pin {pin} of {match[2]} takes {len(names)} bits")
            pins[pin] = names[0]
        netlist.instances.append((match[1], identifier(match[2]), pins))
    if not netlist.instances:
        raise CheckError(f"{path}: no cell instances")
    return netlist


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
def check(netlist, cells, source_clock, target_clock, async_inputs=()):
    """Return (report lines, violations)."""
    driver = {}
    for name in netlist.inputs:
        driver[netlist.net(name)] = ("port", name, None)
    for kind, name, pins in netlist.instances:
        if kind not in cells:
            raise CheckError(f"netlist: cell {kind} ({name}) is not in the Liberty file")
        for pin, net in pins.items():
            direction = cells[kind]["pins"].get(pin)
            if direction is None:
                raise CheckError(f"netlist: {name} ({kind}) has no pin {pin}")
            if direction == "output":
                net = netlist.net(net)
                if net in driver and net != "<constant>":
                    raise CheckError(f"netlist: net {net} has two drivers")
                driver[net] = ("cell", name, pin)
    instance = {name: (kind, pins) for kind, name, pins in netlist.instances}

    # clock of a flop: the input port behind its clock pin, through buffers and inverters
    def clock_of(name):
        kind, pins = instance[name]
        clock_pins = bare_pins(cells[kind]["clock"] or "")
        if len(clock_pins) != 1 or clock_pins[0] not in pins:
            raise CheckError(f"{name} ({kind}): cannot tell its clock pin")
        net = netlist.net(pins[clock_pins[0]])
        for _ in range(64):
            source = driver.get(net)
            if source is None:
                raise CheckError(f"clock net {net} of {name} has no driver")
            if source[0] == "port":
                return source[1]
            kind, pins = instance[source[1]]
            inputs = [p for p in pins if cells[kind]["pins"][p] == "input"]
            if cells[kind]["kind"] != "gate" or len(inputs) != 1:
                return f"<gated {net}>"
            net = netlist.net(pins[inputs[0]])
        raise CheckError(f"the clock of {name} runs through more than 64 cells")

    flops = {name: clock_of(name) for kind, name, _ in netlist.instances
             if cells[kind]["kind"] == "flop"}
    for clock in (source_clock, target_clock):
        if clock not in netlist.inputs:
            raise CheckError(f"netlist: no input port {clock}")
        if clock not in flops.values():
            raise CheckError(f"netlist: no flop is clocked by {clock}")

    # sources of a net's fan-in cone: flop, latch and port outputs, constants
    def cone_sources(net):
        sources, seen, todo = set(), set(), [netlist.net(net)]
        while todo:
            net = todo.pop()
            if net in seen:
                continue
            seen.add(net)
            source = driver.get(net)
            if net == "<constant>":
                continue
            if source is None:
                raise CheckError(f"net {net} has no driver")
            if source[0] == "port":
                sources.add(("port", source[1]))
                continue
            kind, pins = instance[source[1]]
            if cells[kind]["kind"] != "gate":
                sources.add(("cell", source[1]))
                continue
            todo += [pins[p] for p in pins if cells[kind]["pins"][p] == "input"]
        return sources

    def domain(source):
        if source[0] == "port":
            return f"port {source[1]}"
        return flops.get(source[1], "<latch>")

    # the input net of a cell whose one output repeats its one input, else None
    def buffer_input_net(name):
        kind, pins = instance[name]
        if cells[kind]["kind"] != "gate":
            return None
        inputs = [p for p in pins if cells[kind]["pins"][p] == "input"]
        outputs = [p for p in pins if cells[kind]["pins"][p] == "output"]
        if len(inputs) != 1 or len(outputs) != 1:
            return None
        function = re.sub(r"[\s()]", "", cells[kind]["functions"].get(outputs[0], ""))
        return netlist.net(pins[inputs[0]]) if function == inputs[0] else None

    def describe(name):
        kind, pins = instance[name]
        outputs = [netlist.net(pins[p]) for p in pins if cells[kind]["pins"][p] == "output"]
        return f"{name} ({kind}, {', '.join(outputs)})"

    lines, violations, crossings, synchronised = [], 0, 0, 0
    for kind, name, pins in netlist.instances:
        if flops.get(name) != target_clock:
            continue
        data = cells[kind]["data"]
        sources = set()
        for pin in data:
            if pin not in pins:
                raise CheckError(f"{name} ({kind}): data pin {pin} is not connected")
            sources |= cone_sources(pins[pin])
        foreign = sorted(domain(s) for s in sources if domain(s) != target_clock)
        if not foreign:
            continue
        net = netlist.net(pins[data[0]])
        source = driver.get(net)

        # first flop of an asynchronous pin's synchroniser
        buffers, origin = [], source
        while origin is not None and origin[0] == "cell" and len(buffers) < 64:
            buffer_input = buffer_input_net(origin[1])
            if buffer_input is None:
                break
            buffers.append(origin[1])
            origin = driver.get(buffer_input)
        if (len(data) == 1 and origin is not None and origin[0] == "port"
                and origin[1] in async_inputs and sources == {("port", origin[1])}):
            synchronised += 1
            how = (f"from asynchronous input port {origin[1]} through buffer "
                   f"{', '.join(describe(b) for b in buffers)}" if buffers else
                   f"straight from asynchronous input port {origin[1]}, no gate between")
            lines.append(f"pass {target_clock} flop {describe(name)}: D {how}")
            continue

        crossings += 1
        problems = []
        if len(data) != 1:
            problems.append(f"its next state is a function of pins {', '.join(data)}")
        if source is None or source[0] != "cell":
            problems.append(f"D is net {net}, driven by {source[0] if source else 'nothing'}")
        else:
            source_kind, _ = instance[source[1]]
            if cells[source_kind]["kind"] != "flop":
                problems.append(f"D comes from gate {describe(source[1])}, pin {source[2]}")
            elif flops[source[1]] != source_clock:
                problems.append(f"D comes from a flop clocked by {flops[source[1]]}")
            elif source[2] not in cells[source_kind]["state_pins"]:
                problems.append(f"D comes from pin {source[2]} of {source[1]}")
        if problems:
            violations += 1
            lines.append(f"FAIL {target_clock} flop {describe(name)}: " + "; ".join(problems)
                         + f" (cone reaches {', '.join(sorted(set(foreign)))})")
        else:
            lines.append(f"pass {target_clock} flop {describe(name)}: D from {source_clock} flop "
                         f"{describe(source[1])}, pin {source[2]}, no gate between")
    if crossings == 0:
        raise CheckError(f"no {target_clock} flop takes data from another domain: "
                         "the synchroniser was not found")
    lines.append(f"crossings = {crossings}")
    lines.append(f"async_inputs = {synchronised}")
    lines.append(f"violations = {violations}")
    return lines, violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="check_cdc.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("--liberty")
    parser.add_argument("--from", dest="source", default="calclk")
    parser.add_argument("--to", dest="target", default="clk")
    parser.add_argument("--async-input", dest="async_inputs", action="append", metavar="PORT",
                        help="an input port asynchronous to both clocks (repeatable; "
                             "default sleep)")
    args = parser.parse_args(argv)
    async_inputs = args.async_inputs if args.async_inputs is not None else ["sleep"]
    liberty = args.liberty or str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DEFAULT_LIBERTY)
    try:
        lines, violations = check(read_netlist(args.netlist), liberty_cells(liberty),
                                  args.source, args.target, async_inputs)
    except CheckError as error:
        print(f"check_cdc.py: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if violations:
        print(f"check_cdc.py: {args.netlist}: the check fails", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
