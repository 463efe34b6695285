import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DAC = ROOT / "spice" / "dac.sp"
STAND_IN = ROOT / "benches" / "dac_network.inc"

# cap_cmim of the kit, per um2 of area and per um of edge
AREA_FF = 1.5
EDGE_FF = 0.04
# relative difference allowed on each node and group
TOLERANCE = 1e-3

# code 512 and trim 0, after reset has opened
INPUTS = {"avdd": 1, "avss": 0, "reset": 0, "dac9": 1, "dac8": 0, "dac7": 0, "dac6": 0, "dac5": 0, "dac4": 0,
          "dac3": 0, "dac2": 0, "dac1": 0, "trim6": 0, "trim5": 0, "trim4": 0, "trim3": 0, "trim2": 0,
          "trim1": 0, "trim0": 0}
# excite and dac0 in the frame: before excite, after excite, after the LSB step
STATES = [(0, 0), (1, 0), (1, 1)]
MOTION = {(1, 1, 1): "rests high", (0, 0, 0): "rests low", (0, 1, 1): "rises at excite",
          (1, 0, 0): "falls at excite", (0, 1, 0): "rises at excite, falls with dac0",
          (0, 0, 1): "rises with dac0"}
NODES = ["sense_p", "sense_n", "lsb_p", "lsb_n"]


def read_subcircuits(path):
    """Each subcircuit of a netlist as its ports and its lines, comments and continuations resolved."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    blocks, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            blocks[current]["lines"].append(line)
    return blocks


def flatten(blocks, name, nodes=None, path="", dead=False):
    """Devices of one subcircuit in netlist order as (kind, nodes, parameters, dead), own subcircuits expanded.

    Lines in a false .if branch come out marked dead, because ngspice draws their mismatch without
    building them.
    """
    block = blocks[name]
    mapping = dict(zip(block["ports"], nodes or block["ports"]))
    branch = [dead]
    for line in block["lines"]:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".if":
            branch.append(branch[-1] or re.fullmatch(r"\.if\s*\(\s*0\s*\)", line, re.I) is not None)
            continue
        if keyword == ".endif":
            branch.pop()
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1] if keyword.startswith("x") else None
        connected = [mapping.get(node, path + node) for node in (positional[:-1] if model else positional[:2])]
        if model in blocks:
            yield from flatten(blocks, model, connected, f"{path}{words[0]}.", branch[-1])
        else:
            yield model or keyword[0], connected, parameters, branch[-1]


def microns(value):
    return float(value.lower().rstrip("u"))


def capacitance(parameters):
    width, length = microns(parameters["w"]), microns(parameters["l"])
    return AREA_FF * width * length + EDGE_FF * 2 * (width + length)


def levels(devices, inputs):
    """Logic level of every node that a transistor path drives to a rail, switch by switch."""
    transistors = [(model[-4], nodes[0], nodes[1], nodes[2]) for model, nodes, _, dead in devices
                   if not dead and model in ("sg13_lv_nmos", "sg13_lv_pmos")]
    known = dict(inputs)

    def conducting(kind, gate):
        return gate in known and known[gate] == (1 if kind == "n" else 0)

    def reaches(node, rail, kind):
        seen, front = {node}, [node]
        while front:
            here = front.pop()
            if here == rail:
                return True
            for device, drain, gate, source in transistors:
                if device == kind and conducting(device, gate) and here in (drain, source):
                    other = source if here == drain else drain
                    if other not in seen and (other == rail or other not in inputs):
                        seen.add(other)
                        front.append(other)
        return False

    while True:
        found = {}
        for _, drain, _, source in transistors:
            for node in (drain, source):
                if node in inputs or node in found:
                    continue
                high, low = reaches(node, "avdd", "p"), reaches(node, "avss", "n")
                assert not (high and low), f"{node} is driven both ways"
                if high or low:
                    found[node] = 1 if high else 0
        if all(known.get(node) == value for node, value in found.items()):
            return known
        known.update(found)


def units(devices):
    """Each capacitor on a sense or LSB node in netlist order, as its index, node, what its other plate
    does and its capacitance (fF)."""
    frames = [levels(devices, {**INPUTS, "excite": excite, "dac0": dac0}) for excite, dac0 in STATES]
    for index, (model, nodes, parameters, dead) in enumerate(devices):
        if model == "cap_cmim" and not dead:
            for top_node, bottom in (nodes, nodes[::-1]):
                if top_node in NODES:
                    other = "bridge" if bottom in NODES else MOTION[tuple(frame[bottom] for frame in frames)]
                    yield index, top_node, other, capacitance(parameters)


def split(path, top):
    """Capacitance on each sense and LSB node (fF) by what the other plate does, and the wire load apart."""
    devices = list(flatten(read_subcircuits(path), top))
    table = {}
    for _, node, other, value in units(devices):
        table[node, other] = table.get((node, other), 0.0) + value
    for model, nodes, parameters, dead in devices:
        if model == "cparasitic" and nodes[0] in NODES and not dead:
            table[nodes[0], "wire"] = table.get((nodes[0], "wire"), 0.0) + float(parameters["c"].rstrip("f"))
    return table


def test_stand_in_has_the_ports_of_dac():
    assert read_subcircuits(STAND_IN)["dac_network"]["ports"] == read_subcircuits(DAC)["dac"]["ports"]


def test_groups_move_as_dac_reads():
    table = split(DAC, "dac")
    unit = capacitance({"w": "4.47u", "l": "4.47u"})
    assert table[("sense_p", "falls at excite")] == pytest.approx(16 * unit)
    assert table[("sense_p", "rises at excite")] == pytest.approx(13 * unit)
    assert table[("sense_p", "rests high")] == pytest.approx(2 * unit)
    assert table[("sense_n", "rests high")] == pytest.approx(16 * unit)
    assert table[("sense_n", "rests low")] == pytest.approx(13 * unit)
    assert table[("sense_n", "falls at excite")] == pytest.approx(2 * unit)
    assert table[("lsb_p", "rises at excite")] == pytest.approx(94 * unit)
    assert table[("lsb_p", "rests low")] == pytest.approx(64 * unit)
    assert table[("lsb_n", "rises at excite")] == pytest.approx(63 * unit)
    assert table[("lsb_n", "rests low")] == pytest.approx(95 * unit)


def test_capacitance_on_each_node_matches_dac():
    expected, found = split(DAC, "dac"), split(STAND_IN, "dac_network")
    assert set(found) == set(expected)
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, rel=TOLERANCE), key


def test_mismatch_draws_fall_where_they_fall_in_dac():
    """Every transistor comes before the first unit in both, dropped ones in a false branch, and the
    units follow in the same order, so a seed draws the same values for the units and the core."""
    def order(path, top):
        devices = list(flatten(read_subcircuits(path), top))
        transistors = [index for index, device in enumerate(devices) if device[0].startswith("sg13_lv_")]
        placed = list(units(devices))
        assert max(transistors) < placed[0][0]
        return len(transistors), [unit[1:] for unit in placed]

    assert order(STAND_IN, "dac_network") == order(DAC, "dac")


def test_kit_transistors_draw_alike():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    text = (models / "sg13g2_moslv_mod_mismatch.lib").read_text()
    draws = [re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)[1].lower().count("agauss(")
             for name in ("sg13_lv_nmos", "sg13_lv_pmos")]
    assert draws[0] == draws[1] > 0
