"""Results table for the documents, from a signoff run's spec/values.csv.

The table names the run that made it and whether each figure comes from the
schematic or an extracted layout.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def limits(config_paths):
    """Bounds and descriptions of every row, from the limits and the project's configuration."""
    rows = {}
    for path in config_paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            bound = []
            if "min" in spec:
                bound.append(f">= {spec['min']:g}")
            if "max" in spec:
                bound.append(f"<= {spec['max']:g}")
            if spec.get("statistic"):
                bound.append(f"({spec['statistic']}, {spec.get('samples', '')} samples)")
            rows[spec["name"]] = {"figure": spec["figure"], "bound": " ".join(bound),
                                  "unit": spec.get("unit", ""), "stretch": spec.get("stretch", False),
                                  "min": spec.get("min"), "max": spec.get("max")}
    return rows


def read_values(values_path):
    """Each row's values by corner, and the netlists that values.csv names for them.

    A mismatch row's place reads "tt, 3sigma of 30 samples" and gives a low and a high bound.
    values.csv names a bench "schematic" while any cell in it is, so a run on extracted int1 cells
    beside schematic blocks is named that way too.
    """
    found = {}
    with open(values_path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{values_path}: not a values.csv of a signoff run")
        for record in reader:
            corner = record["where"].split(",")[0].split()[0]
            entry = found.setdefault(record["row"], {}).setdefault(corner, {"values": [], "netlists": set()})
            entry["values"].append(float(record["value"]))
            entry["netlists"].add(record["netlist"])
    return found


def extracted_cells(values_path, bench):
    """Cells that a bench's runs took from an extracted layout, read from the runs' cells.spice."""
    cells = set()
    for listing in Path(values_path).parent.glob(f"{bench}/*/cells.spice"):
        for line in listing.read_text().splitlines():
            # signoff heads a netlist that it extracted itself with "by Magic", and one that the
            # project extracted (ip/layout/extract.py) with "by the project"
            for source in (", extracted by Magic", ", extracted by the project"):
                if line.startswith("* ") and line.endswith(source):
                    cells.add(line[2:-len(source)])
    return sorted(cells)


# Command benches whose figures come from the model or from logic, not from a netlist alone
SOURCES = {
    "model": "model, with block figures from {netlist}",
    "transfer": "model against transistors, {netlist}",
    "agreement": "transistors against the model, {netlist}",
    "decimator": "RTL in Icarus",
    "decimator_flow": "OpenROAD flow, routed netlist",
}


def table(values_path, config_paths, run_name):
    rows = limits(config_paths)
    found = read_values(values_path)

    lines = [f"Figures from `{run_name}`; the last column says which netlist was simulated.", "",
             "| Row | Figure | Limit | " + " | ".join(CORNERS) + " | Unit | Netlist |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, row in rows.items():
        if name not in found:
            continue
        cells = [" to ".join(f"{value:.4g}" for value in sorted(found[name][c]["values"])) if c in found[name]
                 else "" for c in CORNERS]
        limit = row["bound"] + (" (stretch)" if row["stretch"] else "")
        # values.csv says "schematic" while any cell of a bench is one, so name the extracted cells
        netlist = ", ".join(sorted(set().union(*(entry["netlists"] for entry in found[name].values()))))
        extracted = extracted_cells(values_path, row["figure"].split(".")[0])
        if extracted:
            netlist = f"{' and '.join(extracted)} extracted, the rest {netlist}"
        bench = row["figure"].split(".")[0]
        if bench in SOURCES:
            netlist = SOURCES[bench].format(netlist=netlist)
        lines.append(f"| {name} | {row['figure']} | {limit} | " + " | ".join(cells)
                     + f" | {row['unit']} | {netlist} |")
    missing = [name for name in rows if name not in found]
    if missing:
        lines += ["", "Not measured in this run: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.results")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", nargs="+",
                        default=["signoff/iglisma.limits.toml", "signoff/iglisma.toml"])
    parser.add_argument("--run", default="signoff run signoff/iglisma.toml")
    options = parser.parse_args(argv)
    print(f"reading {options.values}", file=sys.stderr)
    if not Path(options.values).is_file():
        print(f"no such file: {options.values}", file=sys.stderr)
        return 1
    sys.stdout.write(table(options.values, options.config, options.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
