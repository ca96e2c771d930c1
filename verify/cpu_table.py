import re
import statistics
import sys
from pathlib import Path

# usage: cpu_table.py RUN_FOLDER...; RUN_FOLDER is what signoff run or signoff sim wrote,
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
        # reset clears the figure, so a deck prints it before each reset and once at its end
        total += sum(float(seconds) for seconds in found)
    return total


def corner_of(name):
    """Corner of a run folder's name (tt, tt_sample_3)."""
    return re.fullmatch(r"(.+?)(?:_sample_\d+)?", name).group(1)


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
        for run in sorted(folder.iterdir()):
            if run.is_dir():
                table.setdefault(label, {}).setdefault(corner_of(run.name), []).append(run_seconds(run))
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
    folders = [Path(argument) for argument in sys.argv[1:]]
    if not folders:
        sys.exit("usage: cpu_table.py RUN_FOLDER...")
    try:
        tables = {folder: tally(folder) for folder in folders}
    except TallyError as error:
        sys.exit(f"cpu_table: {error}")

    corners = list(CORNERS)
    for table in tables.values():
        for by_corner in table.values():
            corners += [corner for corner in by_corner if corner not in corners]
    print("| " + " | ".join(["Run folder", "Bench"] + corners + ["Total"]) + " |")
    print("|" + "---|" * (len(corners) + 3))
    grand = 0.0
    for folder, table in tables.items():
        for label, by_corner in table.items():
            seconds = [value for values in by_corner.values() for value in values]
            total = "not measured" if None in seconds else f"{sum(seconds):.0f}"
            grand += sum(value for value in seconds if value is not None)
            print("| " + " | ".join([folder.name, label] + [cell(by_corner.get(c, [])) for c in corners]
                                    + [total]) + " |")
    print("| all | simulations |" + " |" * len(corners) + f" {grand:.0f} |")
    print(f"cpu_seconds_simulations = {grand:.0f}")

if __name__ == "__main__":
    main()
