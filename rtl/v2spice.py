#!/usr/bin/env python3
# ==============================================================================
# v2spice.py   Gate netlist of rhoda_cal as a SPICE subcircuit
# ==============================================================================
"""usage: python3 rtl/v2spice.py NETLIST.v KIT_CELLS.spice OUT.spice"""
import re
import sys
from pathlib import Path

PORTS = ["calclk", "rst_n", "sleep", "cmp", "clk", "trim[0]", "trim[1]", "trim[2]", "trim[3]",
         "trim[4]", "trim_h", "ckc", "cal_done", "cken", "force_fs"]
SUPPLY = {"VDD": "VDDD", "VSS": "VSS"}


def fail(message):
    sys.exit(f"v2spice.py: {message}")


def spice_name(net):
    """trim[0] -> TRIM0 for ports; inner nets keep their name with brackets and dots made safe."""
    if net in PORTS:
        return re.sub(r"[\[\]]", "", net).upper()
    return "n" + re.sub(r"[^\w]", "_", net).strip("_")


# pin order of every cell from the kit's own .subckt lines
def kit_pins(path):
    pins = {}
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 2:
            pins[words[1]] = words[2:]
    if not pins:
        fail(f"no .subckt lines in {path}")
    return pins


def parse(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//.*", "", text)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module or module[1] != "rhoda_cal":
        fail("no module rhoda_cal in the netlist")
    body, alias, cells, ports = module[3], {}, [], []
    for statement in (s.strip() for s in body.split(";")):
        declaration = re.fullmatch(r"(input|output)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)",
                                   statement)
        if declaration:
            if declaration[2] is None:
                ports.append(declaration[4])
            else:
                ends = sorted((int(declaration[2]), int(declaration[3])))
                ports += [f"{declaration[4]}[{i}]" for i in range(ends[0], ends[1] + 1)]
            continue
        if not statement or re.match(r"(input|output|wire)\b", statement):
            continue
        if statement.startswith("assign"):
            match = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", statement)
            if not match or "'" in match[2]:
                fail(f"unsupported assignment: {statement}")
            alias[match[1]] = match[2]
            continue
        match = re.fullmatch(r"(sg13g2_\w+)\s+(\S+)\s*\((.*)\)", statement, re.S)
        if not match:
            fail(f"unsupported statement: {statement[:80]}")
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]+)\s*\)", match[3]))
        if not conns or any("'" in net for net in conns.values()):
            fail(f"cell {match[2]} has no connections or a constant on a pin: {match[3][:80]}")
        cells.append((match[1], match[2], conns))
    return alias, cells, ports


def main():
    if len(sys.argv) != 4:
        fail("usage: v2spice.py NETLIST.v KIT_CELLS.spice OUT.spice")
    netlist, kit, out = sys.argv[1:]
    for path in (netlist, kit):
        if not Path(path).is_file():
            fail(f"no file {path}")
    pins = kit_pins(kit)
    alias, cells, ports = parse(Path(netlist).read_text())

    # a port missing from PORTS would become an inner net of the subcircuit, left floating
    if sorted(ports) != sorted(PORTS):
        fail(f"the netlist's ports {sorted(ports)} are not the subcircuit's {sorted(PORTS)}")

    def resolve(net):
        seen = set()
        # an alias written as 'assign a = b' makes a the same net as b; ports keep their own name
        while net in alias and net not in PORTS and net not in seen:
            seen.add(net)
            net = alias[net]
        return net

    for left, right in alias.items():
        if left in PORTS and right in PORTS:
            fail(f"port {left} is wired straight to port {right}: it needs a buffer cell")
    # a port that is the target of an alias: its inner name maps onto it
    inner_to_port = {right: left for left, right in alias.items() if left in PORTS}
    lines = ["* rhoda_cal: the calibration search, synthesized from rtl/rhoda_cal.sv by Yosys (rtl/synth.tcl)",
             "* to sg13g2_stdcell cells; written by rtl/v2spice.py. Generated: do not edit.",
             "* Ports: CALCLK RST_N SLEEP CMP CLK (in, VDDD), TRIM0..TRIM4 TRIM_H CKC CAL_DONE CKEN FORCE_FS (out, VDDD), VDDD VSS.",
             ".subckt rhoda_cal " + " ".join(spice_name(p) for p in PORTS) + " VDDD VSS"]
    driven = set()
    for kind, name, conns in cells:
        if kind not in pins:
            fail(f"cell {kind} is not in the kit's netlist")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in conns:
                net = resolve(conns[pin])
                net = inner_to_port.get(net, net)
                nodes.append(spice_name(net))
                driven.add(net)
            else:
                fail(f"pin {pin} of {name} ({kind}) is not connected")
        if set(conns) - set(pins[kind]):
            fail(f"{name} ({kind}) names pins that the kit's cell lacks: {sorted(set(conns) - set(pins[kind]))}")
        lines.append(f"X{spice_name(name)[1:] or name} {' '.join(nodes)} {kind}")
    missing = [p for p in PORTS if p not in driven]
    if missing:
        fail(f"ports that no cell touches: {missing}")
    lines += [".ends rhoda_cal", ""]
    Path(out).write_text("\n".join(lines))
    print(f"v2spice.py: wrote {out} ({len(cells)} cells)")


if __name__ == "__main__":
    main()
