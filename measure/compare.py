"""Schematic against extracted figures, from two signoff runs' spec/values.csv."""

import argparse
import sys
from pathlib import Path

from measure.results import CORNERS, limits, read_values


def cell(entry):
    return " to ".join(f"{value:.4g}" for value in sorted(entry["values"]))


def table(schematic_path, extracted_path, config_paths, rows, schematic_run, extracted_run):
    bounds = limits(config_paths)
    schematic = read_values(schematic_path)
    extracted = read_values(extracted_path)
    lines = [f"Schematic figures from `{schematic_run}`, extracted figures from `{extracted_run}`.", "",
             "| Row | Figure | Limit | Corner | Schematic | Extracted | Change | Unit |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for name in rows:
        row = bounds[name]
        for corner in CORNERS:
            before = schematic.get(name, {}).get(corner)
            after = extracted.get(name, {}).get(corner)
            if before is None and after is None:
                continue
            if before is None or after is None:
                missing.append(f"{name} at {corner}")
                continue
            # a run that names its netlist as extracted or schematic must be on the expected side
            if before["netlists"] - {"schematic"}:
                raise ValueError(f"{name} at {corner}: the schematic run simulated {sorted(before['netlists'])}")
            change = ""
            if len(before["values"]) == 1 and len(after["values"]) == 1 and before["values"][0] != 0:
                change = f"{100 * (after['values'][0] / before['values'][0] - 1):+.1f} %"
            lines.append(f"| {name} | {row['figure']} | {row['bound']} | {corner} | {cell(before)} | {cell(after)}"
                         f" | {change} | {row['unit']} |")
    if missing:
        lines += ["", "Measured in one run only: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.compare")
    parser.add_argument("schematic", help="spec/values.csv of a run on the schematic")
    parser.add_argument("extracted", help="spec/values.csv of a run on the extracted layout")
    parser.add_argument("--rows", nargs="+", required=True)
    parser.add_argument("--config", nargs="+",
                        default=["signoff/iglisma.limits.toml", "signoff/iglisma.toml"])
    parser.add_argument("--schematic-run", required=True)
    parser.add_argument("--extracted-run", required=True)
    options = parser.parse_args(argv)
    for path in (options.schematic, options.extracted):
        print(f"reading {path}", file=sys.stderr)
        if not Path(path).is_file():
            print(f"no such file: {path}", file=sys.stderr)
            return 1
    sys.stdout.write(table(options.schematic, options.extracted, options.config, options.rows,
                           options.schematic_run, options.extracted_run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
