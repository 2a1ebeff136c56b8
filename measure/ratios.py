"""Integrator capacitor ratios from the netlist."""

import re
from pathlib import Path

import numpy as np

from . import blocks

ROOT = blocks.ROOT
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)(u?)", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", re.IGNORECASE)

# Each integrator in its integrating phase: the switch pairs that join the top plates to the
# summing nodes, the nets that step, and the output and summing nodes
INTEGRATORS = {
    "int1": {"cell": "int1", "file": "ip/int1.spice",
             "joined": [("sump", "xsc.topp"), ("sumn", "xsc.topn")],
             "sum": ("sump", "sumn"), "out": ("outp", "outn"),
             "steps": {"a1": ("xsc.botp", "xsc.botn")}},
    "int2": {"cell": "int2", "file": "ip/int2.spice",
             "joined": [("sump", "xsc.topp"), ("sumn", "xsc.topn")],
             "sum": ("sump", "sumn"), "out": ("outp", "outn"),
             "steps": {"c2": ("xsc.botp", "xsc.botn"), "a2": ("xsc.dacp", "xsc.dacn")}},
}


class RatioError(RuntimeError):
    """A netlist that the ratio reader can't follow."""


def subcircuits(text):
    """Each subcircuit's ports and body lines, continuation lines joined."""
    lines, cells, current = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            cells[current] = {"ports": ports, "body": []}
        elif head == ".ends":
            current = None
        elif current:
            cells[current]["body"].append(words)
    return cells


def value_of(text):
    match = VALUE.match(text)
    if not match:
        raise RatioError(f"unreadable capacitor value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def capacitors(cell, cells, prefix="", nets=None):
    """Every two-terminal capacitor under cell as (net, net, farads or (w, l))."""
    nets = nets or {}
    found = []

    def net(name):
        name = name.lower()
        return nets.get(name, prefix + name)

    for words in cells[cell]["body"]:
        kind = words[0][0].lower()
        if kind == "c":
            found.append((net(words[1]), net(words[2]), value_of(words[3])))
        elif kind == "x":
            pins = [word for word in words[1:] if "=" not in word]
            model = pins[-1].lower()
            if model == "cap_cmim":
                sizes = {match.group(1).lower(): float(match.group(2)) * (1e-6 if match.group(3) else 1)
                         for match in SIZE.finditer(" ".join(words))}
                found.append((net(pins[0]), net(pins[1]), (round(sizes["w"] * 1e9), round(sizes["l"] * 1e9))))
            elif model in cells:
                ports = cells[model]["ports"]
                if len(ports) != len(pins) - 1:
                    raise RatioError(f"{words[0]} has {len(pins) - 1} pins, {model} has {len(ports)} ports")
                inner = dict(zip(ports, (net(pin) for pin in pins[:-1])))
                found += capacitors(model, cells, prefix + words[0].lower() + ".", inner)
    return found


def unit_deck(sizes):
    """An AC deck that prints the kit's cap_cmim value for each size, in fF."""
    lines = []
    for index, (width, length) in enumerate(sizes):
        lines += [f"v{index} a{index} 0 dc 0 ac 1",
                  f"xc{index} a{index} 0 cap_cmim w={width / 1000:.3f}u l={length / 1000:.3f}u"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        lines.append(f"let c = -imag(i(v{index})) / (2*pi*1e6) * 1e15")
        lines.append(f'echo "cmim_{index}_ff = $&c"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratios(netlist_text, values):
    """Capacitor ratios of each integrator in its integrating phase, with an ideal OTA.

    The summing nodes follow each other (virtual ground, common mode free) and the outputs
    move only differentially (ideal CMFB). Nets not named stay still. values maps each cmim
    size to farads.
    """
    cells = subcircuits(netlist_text)
    found = {}
    for name, plan in INTEGRATORS.items():
        parent = subcircuits((ROOT / plan["file"]).read_text())
        merged = {**cells, plan["cell"]: parent[plan["cell"]]}
        joined = {b: a for a, b in plan["joined"]}
        network = []
        for first, second, value in capacitors(plan["cell"], merged):
            farads = values[value] if isinstance(value, tuple) else value
            network.append((joined.get(first, first), joined.get(second, second), farads))
        sump, sumn = plan["sum"]
        outp, outn = plan["out"]
        for ratio, (stepp, stepn) in plan["steps"].items():
            found[ratio] = transfer(network, sump, sumn, outp, outn, stepp, stepn)
    return found


def transfer(network, sump, sumn, outp, outn, stepp, stepn):
    """Differential output step over a unit differential step of the stepped nets, negated."""

    # unknowns: output difference x and summing common mode y
    def moves(x, y):
        return {sump: y, sumn: y, outp: x / 2, outn: -x / 2, stepp: 0.5, stepn: -0.5}

    def charges(x, y):
        move = moves(x, y)
        total = {sump: 0.0, sumn: 0.0}
        for first, second, farads in network:
            for node, other in ((first, second), (second, first)):
                if node in total and other not in total:
                    total[node] += farads * (move[node] - move.get(other, 0.0))
        return np.array([total[sump], total[sumn]])

    base = charges(0.0, 0.0)
    matrix = np.column_stack([charges(1.0, 0.0) - base, charges(0.0, 1.0) - base])
    x, _ = np.linalg.solve(matrix, -base)
    return float(-x)


def from_netlist(env=None):
    """a1, c2 and a2 from signoff's netlist at the corner, with the kit's cmim values."""
    env = env or blocks.environment()
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    cells = subcircuits(text)
    sizes = sorted({item[2] for cell in cells for item in capacitors(cell, cells)
                    if isinstance(item[2], tuple)})
    if not sizes:
        raise RatioError("no cap_cmim in the netlist")
    figures = blocks.simulate(None, "cmim", [f"cmim_{index}_ff" for index in range(len(sizes))],
                              env, text=unit_deck(sizes))
    values = {size: figures[f"cmim_{index}_ff"] * 1e-15 for index, size in enumerate(sizes)}
    for index, (width, length) in enumerate(sizes):
        print(f"ratios: cap_cmim {width / 1000:g} x {length / 1000:g} um is "
              f"{figures[f'cmim_{index}_ff']:.2f} fF at {env['SIGNOFF_CORNER']}", flush=True)
    return ratios(text, values)

