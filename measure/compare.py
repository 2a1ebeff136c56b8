"""Figures of two signoff runs side by side, from their spec/values.csv.

By default the first run is the schematic and the second the extracted layout. With labels
of its own the table compares any two runs, such as one before and one after a change of the
testbenches, and says where a figure moved by more than a tenth of its margin to the limit.
"""

import argparse
import sys
from pathlib import Path

from measure.results import CORNERS, limits, read_values


def cell(entry):
    return " to ".join(f"{value:.4g}" for value in sorted(entry["values"]))


def margin_moved(row, before, after):
    """Whether one value moved by more than a tenth of its distance to the nearer bound."""
    distances = [abs(before - bound) for bound in (row.get("min"), row.get("max")) if bound is not None]
    return bool(distances) and abs(after - before) > 0.1 * min(distances)


def table(schematic_path, extracted_path, config_paths, rows, schematic_run, extracted_run,
          labels=None):
    bounds = limits(config_paths)
    schematic = read_values(schematic_path)
    extracted = read_values(extracted_path)
    first, second = labels or ("Schematic", "Extracted")
    lines = [f"{first} figures from `{schematic_run}`, {second.lower()} figures from `{extracted_run}`.", "",
             f"| Row | Figure | Limit | Corner | {first} | {second} | Change | Unit |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    moved = []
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
            if labels is None and before["netlists"] - {"schematic"}:
                raise ValueError(f"{name} at {corner}: the schematic run simulated {sorted(before['netlists'])}")
            change = ""
            if len(before["values"]) == 1 and len(after["values"]) == 1 and before["values"][0] != 0:
                change = f"{100 * (after['values'][0] / before['values'][0] - 1):+.1f} %"
            pairs = zip(sorted(before["values"]), sorted(after["values"]))
            if labels is not None and len(before["values"]) == len(after["values"]) and any(
                    margin_moved(row, old, new) for old, new in pairs):
                change += " (over a tenth of the margin)"
                moved.append(f"{name} at {corner}")
            lines.append(f"| {name} | {row['figure']} | {row['bound']} | {corner} | {cell(before)} | {cell(after)}"
                         f" | {change} | {row['unit']} |")
    if missing:
        lines += ["", "Measured in one run only: " + ", ".join(missing) + "."]
    if moved and labels is not None:
        lines += ["", "Moved by more than a tenth of the margin: " + ", ".join(moved) + "."]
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
    parser.add_argument("--labels", nargs=2, metavar=("FIRST", "SECOND"),
                        help="column names for two runs of any kind, such as Before After")
    options = parser.parse_args(argv)
    for path in (options.schematic, options.extracted):
        print(f"reading {path}", file=sys.stderr)
        if not Path(path).is_file():
            print(f"no such file: {path}", file=sys.stderr)
            return 1
    sys.stdout.write(table(options.schematic, options.extracted, options.config, options.rows,
                           options.schematic_run, options.extracted_run, options.labels))
    return 0


if __name__ == "__main__":
    sys.exit(main())
