# ------------------------------------------------------------------------------
# netlist.py
# Capacitor and OTA census of the hand-written channel netlist
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from duiband import MeasurementError

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Blocks the model stands in for are not opened: the OTAs and the peak hold
# are measured by their own block runs, and the bias tree carries no signal.
MEASURED = {"ota_div1", "ota_div2", "ota_div4", "peak_hold"}
BIAS = {"bias_tree"}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"netlist: {text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


@dataclass
class Census:
    mim: dict = field(default_factory=dict)      # (node, w, l) -> count
    plain: dict = field(default_factory=dict)    # node -> farads to vss
    blocks: list = field(default_factory=list)   # (cell, {port: node})


def read_subcircuits(folder):
    """Every .subckt of the .spice files in a folder, as name -> (ports, lines)."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines, current = [], None
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = (words[2:], [])
            elif keyword == ".ends":
                current = None
            elif current and not keyword.startswith("."):
                cells[current][1].append(words)
    return cells


def census(folder, top="duiband"):
    """Capacitors to vss on every net of `top`, by flattened node name, and
    the measured blocks with the nets on their ports."""
    cells = read_subcircuits(folder)
    if top not in cells:
        raise MeasurementError(f"netlist: no .subckt {top} in {folder}")
    result = Census()

    def walk(cell, nets, path):
        ports, body = cells[cell]
        for words in body:
            name = words[0].lower()

            def net(node):
                return nets.get(node, f"{path}{node}")

            if name.startswith("c"):
                if len(words) < 4:
                    raise MeasurementError(f"netlist: {cell}: short capacitor line {' '.join(words)}")
                a, b = net(words[1]), net(words[2])
                if b != "vss":
                    raise MeasurementError(f"netlist: {cell}: {words[0]} does not return to vss")
                result.plain[a] = result.plain.get(a, 0.0) + number(words[3])
            elif name.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                subcircuit, nodes = nodes[-1], nodes[:-1]
                values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                if subcircuit == MIM:
                    a, b = net(nodes[0]), net(nodes[1])
                    if b != "vss":
                        raise MeasurementError(f"netlist: {cell}: {words[0]} does not return to vss")
                    key = (a, number(values["w"]), number(values["l"]))
                    count = int(number(values.get("mf", "1"))) * int(number(values.get("m", "1")))
                    result.mim[key] = result.mim.get(key, 0) + count
                elif subcircuit in BIAS:
                    continue
                elif subcircuit in MEASURED:
                    result.blocks.append((subcircuit, dict(zip(CELL_PORTS[subcircuit], map(net, nodes)))))
                elif subcircuit in cells:
                    inner_ports = cells[subcircuit][0]
                    if len(inner_ports) != len(nodes):
                        raise MeasurementError(f"netlist: {cell}: {words[0]} has {len(nodes)} nodes, "
                                               f"{subcircuit} has {len(inner_ports)} ports")
                    walk(subcircuit, dict(zip(inner_ports, map(net, nodes))),
                         f"{path}{words[0].lower()}.")
                else:
                    raise MeasurementError(f"netlist: {cell}: {words[0]} is a {subcircuit}, "
                                           "which the model does not know")
            else:
                raise MeasurementError(f"netlist: {cell}: {words[0]} is not a capacitor or an instance")

    walk(top, {port: port for port in cells[top][0]}, "")
    return result


CELL_PORTS = {
    "ota_div1": ["vdd", "vss", "itap", "inp", "inn", "out"],
    "ota_div2": ["vdd", "vss", "itap", "inp", "inn", "out"],
    "ota_div4": ["vdd", "vss", "itap", "inp", "inn", "out"],
    "peak_hold": ["vss", "vbn", "rect", "env"],
}
