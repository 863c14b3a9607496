# ==============================================================================
#  ctrl_netlist.py    Routed controller netlist as a SPICE subcircuit
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

PORTS = ["clk", "rst_n", "mode", "mode_sync", "rst_pre", "rst_lna", "rst_bpf", "park", "valid"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
MOS = re.compile(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S*fet\S*)\s+w=(\S+)\s+l=(\S+)\s*$", re.I)

# Wire loads below this are left out
SMALLEST_LOAD = 1e-17

# Drain and source diffusion length of a cell transistor, for the junction
# estimates that the kit's cell netlists leave out
DIFFUSION_UM = 0.29


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Readers
# ------------------------------------------------------------------------------

def identifier(token):
    """A Verilog name without the escape of an escaped identifier."""
    token = token.strip()
    return token[1:] if token.startswith("\\") else token


def read_verilog(text):
    """Ports, instances (cell, name, {pin: net}) and aliases of the one
    module of a structural netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    module = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if module is None:
        raise NetlistError("no module in the netlist")
    ports = [identifier(port) for port in module.group(2).split(",") if port.strip()]
    body = module.group(3)

    aliases = []
    for left, right in re.findall(r"\bassign\s+(\\\S+\s|[^\s=]+)\s*=\s*(\\\S+\s|[^\s;]+)\s*;", body):
        aliases.append((identifier(left), identifier(right)))

    instances = []
    pattern = r"^\s*(sky130_\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\)\s*;"
    for cell, name, connections in re.findall(pattern, body, re.S | re.M):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", connections):
            pins[pin] = identifier(net) if net.strip() else None
        if not pins:
            raise NetlistError(f"instance {identifier(name)} has no connections")
        instances.append((cell, identifier(name), pins))
    if not instances:
        raise NetlistError("no standard-cell instances in the netlist")
    return module.group(1), ports, instances, aliases


def read_spef(text):
    """Total capacitance of each net in farads."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if unit is None:
        raise NetlistError("no C_UNIT in the parasitics")
    scale = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}.get(unit.group(2).upper())
    if scale is None:
        raise NetlistError(f"unknown capacitance unit {unit.group(2)}")
    scale *= float(unit.group(1))

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)", text, re.M | re.S)
    if section:
        for key, name in re.findall(r"^(\*\d+)\s+(\S+)", section.group(1), re.M):
            names[key] = re.sub(r"\\(.)", r"\1", name)

    loads = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        loads[names.get(key, re.sub(r"\\(.)", r"\1", key))] = float(value) * scale
    if not loads:
        raise NetlistError("no nets in the parasitics")
    return loads


def read_cells(text, wanted):
    """Pins and device lines of each wanted kit cell."""
    cells = {}
    for name, pins, body in re.findall(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        if name in wanted:
            cells[name] = (pins.split(), [line for line in body.splitlines() if line.strip()])
    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise NetlistError(f"cells not in the kit library: {', '.join(missing)}")
    return cells


# ------------------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------------------

def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def length_um(value):
    """A kit cell length such as 420000u, which the models' scale of 1u
    reads as 0.42 um."""
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value)
    if match is None:
        raise NetlistError(f"unreadable device size {value}")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def with_junctions(line):
    """A kit cell transistor with estimated drain and source areas."""
    match = MOS.match(line)
    if match is None:
        return line
    head, width, length = match.groups()
    w = length_um(width)
    area = w * DIFFUSION_UM
    perimeter = 2 * (w + DIFFUSION_UM)
    return (f"{head} w={w:.4g} l={length_um(length):.4g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def resolve(aliases, ports):
    """Net renaming from the assign statements, keeping port names."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if b in ports and a not in ports:
            a, b = b, a
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are joined")
        parent[b] = a
    return find


def build(verilog, spef, library, source):
    name, ports, instances, aliases = read_verilog(verilog)
    if name != "posta_ctrl":
        raise NetlistError(f"module {name}, not posta_ctrl")
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {' '.join(ports)} differ from {' '.join(PORTS)}")
    loads = read_spef(spef)
    cells = read_cells(library, {cell for cell, _, _ in instances})
    find = resolve(aliases, set(ports))

    lines = [
        "* " + "=" * 78,
        "*  posta_ctrl.spice    Controller as routed kit standard cells",
        "* " + "=" * 78,
        "",
        "* Generated by posta/ctrl_netlist.py from " + source + ". Do not edit.",
        "* Wire loads are the routed nets' extracted capacitance to ground, and the",
        f"* junction areas of the cells' transistors assume a {DIFFUSION_UM} um diffusion.",
        "",
        f".subckt posta_ctrl {' '.join(PORTS)} vdd vss",
    ]

    spare = 0
    nets = set()
    for cell, instance, pins in instances:
        order, _ = cells[cell]
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            net = pins.get(pin)
            if net is None:
                spare += 1
                nodes.append(f"open_{spare}")
                continue
            net = spice_name(find(net))
            nets.add(net)
            nodes.append(net)
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {cell}")

    lines += ["", "* wire loads"]
    for net, farads in sorted(loads.items()):
        node = spice_name(find(net))
        if farads >= SMALLEST_LOAD and node in nets:
            lines.append(f"Cw_{node} {node} vss {farads * 1e15:.3f}f")
    lines += [".ends posta_ctrl", ""]

    lines += ["* kit cells, with estimated junctions"]
    for cell in sorted(cells):
        order, body = cells[cell]
        lines.append(f".subckt {cell} {' '.join(order)}")
        lines += [with_junctions(line) for line in body]
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routed controller netlist as a SPICE subcircuit")
    parser.add_argument("--verilog", required=True, type=Path)
    parser.add_argument("--spef", required=True, type=Path)
    parser.add_argument("--library", type=Path, default=Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                        / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        text = build(args.verilog.read_text(), args.spef.read_text(), args.library.read_text(),
                     "the routed netlist of flow/run_flow.sh")
    except (NetlistError, OSError) as error:
        print(f"ctrl_netlist: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
