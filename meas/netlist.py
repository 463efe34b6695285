"""The core as the benches see it: drawn and extracted whole, or built from its schematic cells."""

import re
from pathlib import Path

_CORE = re.compile(r"(?im)^\s*\.subckt\s+cdc_core\s")
_INCLUDE = re.compile(r"(?i)^\s*\.include\b")


def is_drawn(netlist):
    """True when the netlist that signoff supplies defines cdc_core itself, as an extracted layout does."""
    return bool(_CORE.search(netlist))


def core_definition(netlist, schematic):
    """The lines a bench adds to define cdc_core: none when the netlist has it, else the schematic less its includes."""
    if is_drawn(netlist):
        return ""
    if not _CORE.search(schematic):
        raise ValueError("the core schematic defines no cdc_core")
    return "\n".join(line for line in schematic.splitlines() if not _INCLUDE.match(line))


def probe(deck, netlist):
    """The deck with its probes of the core's inner nets named as in the netlist.

    An extracted netlist is flat, so the net n of the core's instance x1 is x1_n there. The benches
    reach the comparator's and the detector's inner nets only, written xcore.xcomparator.n and
    xcore.xdetector.n.
    """
    if is_drawn(netlist):
        return deck.replace("xcore.xcomparator.", "xcore.xcomparator_").replace("xcore.xdetector.", "xcore.xdetector_")
    return deck


def expanded(path, root):
    """A deck file with its project includes written in and $ROOT set to root, so it runs from any folder."""
    path = Path(path)
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).split("\n"):
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match and (path.parent / match[1]).is_file():
            lines.append(expanded((path.parent / match[1]).resolve(), root))
        else:
            lines.append(line)
    return "\n".join(lines)
