"""Run times of a sign-off run's testbenches and faults, from the files each run wrote."""

import argparse
import re
import sys
from pathlib import Path

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_hot")
SAMPLE = re.compile(r"^(?P<corner>[a-z_]+?)_sample_(?P<index>\d+)$")


class RuntimeRecordError(RuntimeError):
    """A sign-off folder that does not hold the runs it should."""


def run_seconds(folder):
    """Seconds from the first file a run wrote to the last, over its whole folder tree.

    signoff writes each deck or command line as it starts the run, and the log and the
    run's own files as it goes, so the spread of modification times is the run's wall time.
    """
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RuntimeRecordError(f"{folder}: fewer than two files, so no run time")
    return max(times) - min(times)


def bench_runs(spec):
    """{bench: {corner or sample: seconds}} for every run under a spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RuntimeRecordError(f"{spec}: no such folder")
    runs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        corners = {}
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corners[run.name] = run_seconds(run)
        if not corners:
            raise RuntimeRecordError(f"{bench}: no run folders")
        runs[bench.name] = corners
    if not runs:
        raise RuntimeRecordError(f"{spec}: no testbench folders")
    return runs


def corner_key(name):
    """Sort key of a run: the corners in their usual order, then samples by number."""
    match = SAMPLE.match(name)
    corner, index = (match["corner"], int(match["index"])) if match else (name, 0)
    rank = CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)
    return rank, corner, index


def collect(folder):
    """Bench runs and fault runs of one configuration's sign-off folder."""
    folder = Path(folder)
    rows = bench_runs(folder / "spec")
    faults = {}
    fault_folder = folder / "faults"
    if fault_folder.is_dir():
        for fault in sorted(path for path in fault_folder.iterdir() if path.is_dir()):
            spec = fault / "run" / "spec"
            faults[fault.name] = bench_runs(spec) if spec.is_dir() else {}
    return rows, faults


def total(runs):
    return sum(sum(corners.values()) for corners in runs.values())


def table(name, rows, faults):
    """Markdown tables of one configuration: each bench's runs, then each fault's."""
    lines = [f"Configuration `{name}`", "",
             "| Testbench | Runs | Seconds by run | Sum (s) |", "| --- | --- | --- | --- |"]
    for bench, corners in sorted(rows.items(), key=lambda item: -sum(item[1].values())):
        ordered = sorted(corners, key=corner_key)
        if len(ordered) > 6:
            spread = (f"{min(corners.values()):.0f} to {max(corners.values()):.0f} "
                      f"over {len(ordered)} runs")
        else:
            spread = ", ".join(f"{key} {corners[key]:.0f}" for key in ordered)
        lines.append(f"| {bench} | {len(ordered)} | {spread} | {sum(corners.values()):.0f} |")
    lines.append(f"| all testbenches | | | {total(rows):.0f} |")
    if faults:
        lines += ["", "| Fault | Runs | Seconds by run | Sum (s) |", "| --- | --- | --- | --- |"]
        for fault, runs in faults.items():
            entries = [f"{bench} {key} {seconds:.0f}" for bench, corners in runs.items()
                       for key, seconds in sorted(corners.items(), key=lambda i: corner_key(i[0]))]
            count = sum(len(corners) for corners in runs.values())
            lines.append(f"| {fault} | {count} | {', '.join(entries) or 'none'} | {total(runs):.0f} |")
        lines.append(f"| all faults | | | {sum(total(runs) for runs in faults.values()):.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.runtime")
    parser.add_argument("folders", nargs="+", help="sign-off folders, such as build/signoff/iglisma")
    args = parser.parse_args(argv)
    grand = 0.0
    try:
        for folder in args.folders:
            print(f"reading run times under {folder}", file=sys.stderr)
            rows, faults = collect(folder)
            print(table(Path(folder).name, rows, faults))
            print()
            grand += total(rows) + sum(total(runs) for runs in faults.values())
    except (RuntimeRecordError, OSError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print(f"Sum of every testbench and fault run: {grand:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
