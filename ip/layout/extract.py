# Extraction of a drawn cell with its parallel fingers merged
#
# Magic extracts each gate finger of a drawn transistor as a device of its own, so OTA1's
# eleven schematic transistors come out as 108, and every whole-modulator cycle pays for
# each of them. This script extracts the cell with Magic and the kit's rules, with wiring
# capacitance to ground and between nets kept as Magic writes it, and then writes each set of
# fingers that share gate, bulk, length and the same two diffusion nets as one device with
# ng fingers, its width, areas and perimeters the sums of the fingers'. That is how the kit's
# models describe a multi-finger transistor, the same as the schematic's ng.
#
#   $PYTHON_EXE ip/layout/extract.py build/gds/int1_ota.gds ip/int1.spice build/pex
#
# writes build/pex/int1_ota.spice (generated; not committed).

import os
import re
import subprocess
import sys
from collections import OrderedDict

import klayout.db as db

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell was not read}} }}
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.magic.spice
}} problem]}} {{ puts "Error: $problem"; exit 1 }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


# the schematic's port order of a subcircuit
def schematic_ports(path, cell):
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise SystemExit(f"{path} has no subcircuit {cell}")


# the top cell alone, every PCell and subcell flattened into it
def flatten(gds, cell, out):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{gds} has no cell {cell}")
    top.flatten(-1, True)
    for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        if layout.is_valid_cell_index(other):
            layout.delete_cell(other)
    layout.write(out)


# the schematic's subcircuits: name -> (ports, lines)
def subcircuits(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    found, current = {}, None
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


# the schematic cell's devices, flattened: (model, {terminal: [nets]}); a net inside an
# instance Xa is named xa_net, as in the extracted netlists that benches probe
def schematic_devices(path, cell):
    cells = subcircuits(path)
    devices = []

    def walk(name, nets, prefix):
        ports, lines = cells[name]
        local = dict(zip((p.lower() for p in ports), nets))
        net = lambda n: local.get(n.lower(), prefix + n.lower())
        for words in lines:
            if words[0][0] not in "xX":
                continue
            pins = [w for w in words[1:] if "=" not in w]
            model, pins = pins[-1], pins[:-1]
            if model in cells:
                walk(model, [net(n) for n in pins], prefix + words[0].lower() + "_")
            elif model in MOS:
                d, g, s, b = map(net, pins)
                devices.append((model, {"g": [g], "b": [b], "sd": [d, s]}))
            elif model == "cap_cmim":
                devices.append((model, {"top": [net(pins[0])], "bottom": [net(pins[1])]}))

    walk(cell, [p.lower() for p in cells[cell][0]], "")
    return devices


# names for the layout's inner nets: refine both sides' nets by what they connect to, with
# the ports known, until every inner net of the layout has one schematic partner
def schematic_names(schematic, layout, ports):
    def nets(devices):
        return {n for _, pins in devices for group in pins.values() for n in group}

    def signatures(devices, label):
        found = {}
        for model, pins in devices:
            for role, group in pins.items():
                for index, n in enumerate(group):
                    others = sorted((r, label(m)) for r2, g2 in pins.items() for j, m in enumerate(g2)
                                    for r in [r2] if not (r2 == role and j == index))
                    found.setdefault(n, []).append((model, role, tuple(others)))
        return {n: tuple(sorted(v)) for n, v in found.items()}

    # SPICE names are not case-sensitive: the schematic's side is lower case
    names = {p: p.lower() for p in ports}
    inverse = {p.lower(): p for p in ports}
    for _ in range(20):
        left = signatures(layout, lambda n: names.get(n, "?"))
        right = signatures(schematic, lambda n: n if n in inverse else "?")
        by_sig = {}
        for n, s in right.items():
            if n not in inverse:
                by_sig.setdefault(s, []).append(n)
        progress = False
        for n, s in left.items():
            if n in names:
                continue
            partners = by_sig.get(s, [])
            twins = [m for m, t in left.items() if t == s and m not in names]
            if len(partners) == 1 and len(twins) == 1:
                names[n], inverse[partners[0]] = partners[0], n
                progress = True
        if not progress:
            break
    # A net that matches nothing keeps Magic's name, and the sign-off's LVS judges the cell.
    unnamed = sorted(nets(layout) - set(names))
    if unnamed:
        print(f"note: inner nets with no schematic partner keep Magic's names: {unnamed}")
    return names


# SI value of a SPICE number with a scale suffix
def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = match.group(2).lower()
    return float(match.group(1)) * (scale[suffix[0]] if suffix else 1.0)


# Magic's netlist, devices merged; returns the text of the subcircuit
def merge(magic_spice, cell, ports, schematic):
    text = re.sub(r"\n\+", " ", open(magic_spice).read())
    header = None
    groups = OrderedDict()
    others = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            header = words[2:]
            continue
        if words[0].lower() in (".ends", ".end"):
            continue
        model = next((w for w in words[1:] if "=" not in w and w in MOS), None)
        if words[0][0] in "xX" and model is not None:
            nets = words[1:5]
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            drain, gate, source, bulk = nets
            key = (model, params["l"], gate, bulk, tuple(sorted((drain, source))))
            values = {name: number(params.get(name, "0")) for name in SUMMED}
            if key in groups:
                group = groups[key]
                if (drain, source) != (group["d"], group["s"]):
                    values["ad"], values["as"] = values["as"], values["ad"]
                    values["pd"], values["ps"] = values["ps"], values["pd"]
                for name in SUMMED:
                    group[name] += values[name]
                group["ng"] += 1
            else:
                groups[key] = dict(values, d=drain, s=source, g=gate, b=bulk, model=model,
                                   l=params["l"], ng=1)
        elif words[0][0] in "cC" and number(words[3]) == 0:
            continue
        else:
            others.append(line)
    if header is None:
        raise SystemExit(f"{magic_spice} holds no subcircuit")
    missing = [p for p in ports if p not in header]
    if missing:
        raise SystemExit(f"{magic_spice}: ports {missing} of the schematic are not labelled")
    lines = [f".subckt {cell} {' '.join(ports)}"]
    # Benches probe inner nets by their schematic names (xsc.topp), so each unlabelled net
    # takes the name of the schematic net that it matches.
    layout_devices = [(g["model"], {"g": [g["g"]], "b": [g["b"]], "sd": [g["d"], g["s"]]})
                      for g in groups.values()]
    for words in map(str.split, others):
        if words[0][0] in "xX" and "cap_cmim" in words and words[1] != words[2]:  # not the dummies
            layout_devices.append(("cap_cmim", {"top": [words[1]], "bottom": [words[2]]}))
    names = schematic_names(schematic_devices(schematic, cell), layout_devices, ports)
    # a net that no device touches keeps Magic's name, which ngspice can't read with its #
    rename = lambda net: net if net in ports else names.get(net, "w" + net[1:].rstrip("#"))
    for group in groups.values():
        for end in "dgsb":
            group[end] = rename(group[end])
    others = [[words[0]] + [rename(w) for w in words[1:3]] + words[3:] for words in map(str.split, others)]

    # Magic lists nets and capacitors in an order that changes from run to run, so the
    # netlist is written sorted, to give the same simulation on every extraction.
    for group in groups.values():
        if group["d"] > group["s"]:
            group["d"], group["s"] = group["s"], group["d"]
            group["ad"], group["as"] = group["as"], group["ad"]
            group["pd"], group["ps"] = group["ps"], group["pd"]
    ordered = sorted(groups.values(), key=lambda g: (g["model"], g["l"], g["g"], g["b"], g["d"], g["s"]))
    mims = sorted((words[1:] for words in others if words[0][0] in "xX"), key=lambda w: tuple(w))
    wires = sorted((sorted(words[1:3]) + words[3:] for words in others if words[0][0] in "cC"),
                   key=lambda w: (w[0], w[1], number(w[2])))
    if len(mims) + len(wires) != len(others):
        raise SystemExit(f"{magic_spice}: lines that are neither devices nor capacitors")
    others = [" ".join([f"XC{index}"] + words) for index, words in enumerate(mims)]
    others += [" ".join([f"C{index}"] + words) for index, words in enumerate(wires)]
    for index, group in enumerate(ordered):
        lines.append(
            f"XM{index} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']}"
            f" w={group['w'] * 1e6:.4g}u l={group['l']} ng={group['ng']}"
            f" ad={group['ad'] * 1e12:.5g}p as={group['as'] * 1e12:.5g}p"
            f" pd={group['pd'] * 1e6:.5g}u ps={group['ps'] * 1e6:.5g}u pre_layout=0")
    lines += others
    lines.append(f".ends {cell}")
    fingers = sum(g["ng"] for g in groups.values())
    return lines, fingers, len(groups)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: extract.py CELL.gds SCHEMATIC.spice OUTDIR")
    gds, schematic, outdir = sys.argv[1:]
    cell = os.path.splitext(os.path.basename(gds))[0]
    work = os.path.join(outdir, cell)
    os.makedirs(work, exist_ok=True)
    flat = os.path.abspath(os.path.join(work, f"{cell}.flat.gds"))
    flatten(gds, cell, flat)
    with open(os.path.join(work, "extract.tcl"), "w") as handle:
        handle.write(SCRIPT.format(gds=flat, cell=cell))
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    with open(os.path.join(work, "extract.log"), "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"],
                              cwd=work, stdout=log, stderr=subprocess.STDOUT)
    log_text = open(os.path.join(work, "extract.log")).read()
    if done.returncode != 0 or "SCRIPT FINISHED" not in log_text:
        raise SystemExit(f"Magic did not extract {cell}; see {work}/extract.log")
    lines, fingers, devices = merge(os.path.join(work, f"{cell}.magic.spice"), cell,
                                    schematic_ports(schematic, cell), schematic)
    out = os.path.join(outdir, f"{cell}.spice")
    with open(out, "w") as handle:
        handle.write(f"* {cell}, generated by ip/layout/extract.py from {gds}: Magic's extraction with\n")
        handle.write(f"* wiring capacitance, {fingers} transistor fingers merged into {devices} devices\n")
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {out}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main()
