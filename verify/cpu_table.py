import argparse
import re
import statistics
import sys
from pathlib import Path

# usage: cpu_table.py [--rst] RUN_FOLDER...; RUN_FOLDER is what signoff run or signoff sim wrote,
# for example build/signoff/watfold

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
BENCH_CPU = re.compile(r"^cpu_seconds = ([0-9.eE+-]+)\s*$", re.M)
CORNERS = ("tt", "ss_cold", "ff_hot")


class TallyError(RuntimeError):
    pass


def run_seconds(folder):
    """CPU seconds of one run: the bench's own figure where a command bench prints one (it counts
    every child), else the sum of the analysis times of the ngspice log beside each deck in the
    folder. None for a run with neither, such as the logic's benches."""
    command_log = folder / "command.log"
    if command_log.exists():
        found = BENCH_CPU.findall(command_log.read_text(errors="replace"))
        if found:
            return float(found[-1])
    decks = sorted(folder.rglob("*.sp"))
    if not decks:
        return None
    total = 0.0
    for deck in decks:
        log = deck.with_suffix(".log")
        if not log.exists():
            raise TallyError(f"{deck}: no log beside the deck")
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        if not found:
            raise TallyError(f"{log}: no CPU time in the ngspice log")
        total += float(found[-1])          # cumulative over the session
    return total


def split_run(name):
    """Corner and sample of a run folder's name (tt, tt_sample_3)."""
    match = re.fullmatch(r"(.+?)(?:_sample_(\d+))?", name)
    return match.group(1), None if match.group(2) is None else int(match.group(2))


def bench_folders(root):
    """(label, bench folder) for the run itself and for each planted fault's rerun."""
    found = []
    for spec in sorted(root.glob("spec")) + sorted(root.glob("faults/*/run/spec")):
        label = "" if spec.parent == root else f"fault {spec.parent.parent.name}: "
        found += [(label + bench.name, bench) for bench in sorted(spec.iterdir()) if bench.is_dir()]
    return found


def tally(root):
    """{label: {corner: [seconds of each run]}} for one run folder."""
    if not root.is_dir():
        raise TallyError(f"{root}: no such run folder")
    table = {}
    for label, folder in bench_folders(root):
        runs = [run for run in sorted(folder.iterdir()) if run.is_dir()]
        for run in runs:
            corner, _ = split_run(run.name)
            table.setdefault(label, {}).setdefault(corner, []).append(run_seconds(run))
    if not table:
        raise TallyError(f"{root}: no bench runs")
    return table


def cell(seconds):
    if not seconds:
        return ""
    if None in seconds:
        return "not measured"
    if len(seconds) == 1:
        return f"{seconds[0]:.0f}"
    return (f"{sum(seconds):.0f} ({len(seconds)} runs, median {statistics.median(seconds):.1f}, "
            f"max {max(seconds):.1f})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rst", action="store_true")
    parser.add_argument("folders", nargs="+", type=Path)
    args = parser.parse_args()
    try:
        tables = {folder: tally(folder) for folder in args.folders}
    except TallyError as error:
        sys.exit(f"cpu_table: {error}")

    corners = list(CORNERS)
    for table in tables.values():
        corners += [c for row in table.values() for c in row if c not in corners]
    header = ["Run folder", "Bench"] + corners + ["Total"]
    rows = []
    grand = 0.0
    for folder, table in tables.items():
        for label, by_corner in table.items():
            total = sum(sum(v for v in values if v is not None) for values in by_corner.values())
            grand += total
            rows.append([folder.name, label] + [cell(by_corner.get(c, [])) for c in corners] + [f"{total:.0f}"])
    rows.append(["all", "simulations"] + [""] * len(corners) + [f"{grand:.0f}"])

    if args.rst:
        print(".. list-table::\n   :header-rows: 1\n")
        for row in [header] + rows:
            print("   * - " + "\n     - ".join(row))
    else:
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for row in rows:
            print("| " + " | ".join(row) + " |")
    print(f"cpu_seconds_simulations = {grand:.0f}")


if __name__ == "__main__":
    main()
