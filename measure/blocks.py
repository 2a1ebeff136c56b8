"""Block testbenches run from a command bench, through signoff's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
# ngspice's own error lines, and not a printed vector that happens to be named error
FAILURE = re.compile(r"^\s*error\b|\berror\s*:|timestep too small|simulation\(s\) aborted",
                     re.IGNORECASE)
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class BlockError(RuntimeError):
    """A block testbench that did not run or did not print what it must."""


def environment():
    """Corner, header and netlist of the command bench, from signoff's variables."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def defined_cells(netlist):
    return {match.group(1).lower() for line in Path(netlist).read_text().splitlines()
            if (match := SUBCKT.match(line))}


def without_cells(text, cells):
    """The text with every subcircuit named in cells dropped."""
    kept, skipping = [], False
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in cells:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and ENDS.match(line):
            skipping = False
    return "\n".join(kept)


def expand(deck, cells):
    """The deck with $ROOT set, its title dropped and its own copies of the cells left out."""
    lines = Path(deck).read_text().splitlines()[1:]
    body = []
    for line in lines:
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match and Path(match.group(1)).resolve().is_relative_to(ROOT / "ip"):
            body.append(without_cells(Path(match.group(1)).read_text(), cells))
        else:
            body.append(line)
    return "\n".join(body) + "\n"


def write_spiceinit(directory):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (models / name).is_file():
            raise BlockError(f"missing kit model {models / name}")
        lines.append(f"osdi {models / name}")
    (Path(directory) / ".spiceinit").write_text("\n".join(lines) + "\n")


def figures_of(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def simulate(deck, name, expected, env=None, text=None, minutes=30):
    """Run one deck in its own folder and return the figures it printed.

    The deck's text may be given in place of a file. Any ngspice error, a time-out or an
    expected figure that is missing fails the run.
    """
    env = env or environment()
    directory = Path(env["SIGNOFF_DIR"]) / name
    directory.mkdir(parents=True, exist_ok=True)
    write_spiceinit(directory)
    cells = defined_cells(env["SIGNOFF_NETLIST"])
    body = expand(deck, cells) if text is None else text.replace("$ROOT", str(ROOT))
    run = directory / "run.sp"
    run.write_text(f"* {name} at {env['SIGNOFF_CORNER']}\n"
                   f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n" + body)
    print(f"{name}: ngspice at {env['SIGNOFF_CORNER']} in {directory}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{name}: ngspice ran past {minutes} minutes") from error
    log = result.stdout + result.stderr
    (directory / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BlockError(f"{name}: ngspice failed at {env['SIGNOFF_CORNER']}: {detail}")
    values = figures_of(log)
    missing = [figure for figure in expected if figure not in values]
    if missing:
        raise BlockError(f"{name}: {', '.join(missing)} not printed; see {directory / 'run.log'}")
    return values
