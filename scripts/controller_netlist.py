#!/usr/bin/env python3
"""SPICE netlist of the routed controller on the kit's standard cells, from the flow's results."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "sar_controller_cells.sp"
SUBCIRCUIT = "sar_controller_cells"

# port order of the subcircuit, buses most significant bit first
PORTS = (["dvdd", "dvss", "clk", "rst_n", "start", "decision", "meta", "reset", "excite", "latch"]
         + [f"dac[{index}]" for index in range(9, -1, -1)]
         + [f"code[{index}]" for index in range(9, -1, -1)]
         + ["done"] + [f"decisions[{index}]" for index in range(3, -1, -1)] + ["mts"])
SUPPLIES = {"VDD": "dvdd", "VSS": "dvss"}

TOKEN = re.compile(r"\\\S+|\[\d+:\d+\]|[A-Za-z_][\w$]*(?:\[\d+\])?|\d+'[bhd][0-9a-fA-F]+|[().,;=]")


class NetlistError(Exception):
    pass


# Kit cells

def cell_pins(library):
    """Pin order of every subcircuit in the kit's standard-cell SPICE file."""
    pins = {}
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{library} holds no subcircuit")
    return pins


# Routed Verilog

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def plain(name):
    """A net or instance name without Verilog's escape, as the SPEF names it."""
    return name[1:] if name.startswith("\\") else name


def statements(text):
    """The module's statements, each a list of tokens, up to endmodule."""
    tokens = TOKEN.findall(strip_comments(text).replace("endmodule", " ; endmodule ; "))
    found, current = [], []
    for token in tokens:
        if token == ";":
            if current:
                found.append(current)
            current = []
        else:
            current.append(token)
    return found


def read_verilog(path):
    """Ports, instances (cell, name, {pin: net}) and assigned aliases of the one module in path."""
    text = Path(path).read_text()
    if len(re.findall(r"^\s*module\b", text, re.M)) != 1:
        raise NetlistError(f"{path} does not hold exactly one module")
    ports, instances, aliases = [], [], []
    for statement in statements(text):
        head = statement[0]
        if head in ("module", "wire", "endmodule"):
            continue
        if head in ("input", "output", "inout"):
            width = None
            for word in statement[1:]:
                bounds = re.fullmatch(r"\[(\d+):(\d+)\]", word)
                if bounds:
                    high, low = map(int, bounds.groups())
                    width = range(min(high, low), max(high, low) + 1)
                elif word not in (",", "wire"):
                    ports.extend([f"{plain(word)}[{index}]" for index in width] if width else [plain(word)])
            continue
        if head == "assign":
            if len(statement) != 4 or statement[2] != "=":
                raise NetlistError(f"assign not understood: {' '.join(statement)}")
            aliases.append((plain(statement[1]), plain(statement[3])))
            continue
        if len(statement) < 3 or statement[2] != "(":
            raise NetlistError(f"statement not understood: {' '.join(statement)}")
        cell, name, pins = statement[0], plain(statement[1]), {}
        body = statement[3:-1]
        index = 0
        while index < len(body):
            if body[index] == ",":
                index += 1
                continue
            if body[index] != "." and not body[index].startswith("."):
                raise NetlistError(f"{name}: positional connections are not read")
            pin = body[index + 1] if body[index] == "." else body[index][1:]
            step = 2 if body[index] == "." else 1
            if body[index + step] != "(":
                raise NetlistError(f"{name}: connection of {pin} not understood")
            if body[index + step + 1] == ")":
                pins[pin] = None
                index += step + 2
            else:
                pins[pin] = plain(body[index + step + 1])
                if body[index + step + 2] != ")":
                    raise NetlistError(f"{name}: connection of {pin} not understood")
                index += step + 3
        instances.append((cell, name, pins))
    return ports, instances, aliases


# Wire capacitance

def net_capacitance(path):
    """Total wire capacitance of each net in a SPEF, in farads, by the Verilog net name."""
    text = Path(path).read_text()
    scale = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", text, re.M)
    units = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
    if not scale or scale.group(2).upper() not in units:
        raise NetlistError(f"{path} gives no capacitance unit")
    unit = float(scale.group(1)) * units[scale.group(2).upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if len(words) == 2:
                names[words[0]] = words[1].replace("\\", "")
    capacitance = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(key, key.replace("\\", ""))
        if name in capacitance:
            raise NetlistError(f"{path} gives net {name} twice")
        capacitance[name] = float(value) * unit
    if not capacitance:
        raise NetlistError(f"{path} holds no net")
    return capacitance


# SPICE

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "").replace("]", ""))


def femtofarads(value):
    return f"{value * 1e15:.4g}f"


def write_spice(verilog, spef, library):
    """Subcircuit text of the routed netlist: cells by the kit's pin order, then one capacitor to
    dvss a net for its wire."""
    ports, instances, aliases = read_verilog(verilog)
    if aliases:
        raise NetlistError(f"{verilog} has assign statements, which this netlist does not carry")
    pins = cell_pins(library)
    wires = net_capacitance(spef)

    expected = set(PORTS) - set(SUPPLIES.values())
    if len(ports) != len(set(ports)) or set(ports) != expected:
        raise NetlistError(f"{verilog}: ports {sorted(set(ports) ^ expected)} differ from the subcircuit's")

    nets = {port: spice_name(port) for port in PORTS}
    taken = set(nets.values())

    def net(name):
        if name not in nets:
            candidate = spice_name(name)
            while candidate in taken:
                candidate += "_"
            nets[name] = candidate
            taken.add(candidate)
        return nets[name]

    lines = [f".subckt {SUBCIRCUIT} " + " ".join(nets[port] for port in PORTS)]
    used = set()
    for cell, name, connections in instances:
        if cell not in pins:
            raise NetlistError(f"{name}: cell {cell} has no subcircuit in {library}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(net(connections[pin]))
                used.add(connections[pin])
            elif pin in connections:
                nodes.append(net(f"{name}_{pin}_open"))
            else:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        lines.append(f"X{spice_name(name)} " + " ".join(nodes) + f" {cell}")

    missing = used - set(wires)
    if missing:
        raise NetlistError(f"{spef} gives no capacitance for {', '.join(sorted(missing)[:5])}")
    for name in sorted(wires):
        if wires[name] > 0:
            lines.append(f"C{net(name)} {net(name)} dvss {femtofarads(wires[name])}")
    lines.append(f".ends {SUBCIRCUIT}")
    if len({line.split()[0] for line in lines[1:-1]}) != len(lines) - 2:
        raise NetlistError("two elements of the netlist share a name")
    return "\n".join(lines) + "\n"


def netlist_text(results, library):
    """The whole file for a flow's results folder, with its title."""
    results = Path(results)
    body = write_spice(results / "6_final.v", results / "6_final.spef", library)
    return ("* sar_controller as routed, on sg13g2_stdcell with wire capacitance, written by "
            "scripts/controller_netlist.py\n" + body)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path,
                        default=ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sar_controller" / "base")
    parser.add_argument("--library", type=Path)
    parser.add_argument("--out", type=Path, default=NETLIST)
    arguments = parser.parse_args()
    library = arguments.library or kit_library()
    arguments.out.write_text(netlist_text(arguments.results, library))
    print(f"wrote {arguments.out}")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        sys.exit(f"controller netlist: {error}")
