import re
import sys
import tomllib
from pathlib import Path

# --rst prints the table as reStructuredText for the verification note
RST = "--rst" in sys.argv[1:]
BULLET = "- " if RST else ""
RUNS = [Path(path) for path in sys.argv[1:] if path != "--rst"] or [Path("build/crossings/sim/spec")]
LIMITS = Path("signoff/watfold.limits.toml")
CORNERS = ("ss_hot", "ff_low", "ss_bcs", "ff_wcs")
BENCHES = ("ron", "flash", "taps", "settle", "loop", "startup")
FIGURE = re.compile(r"^(?:[\w.]+ [\w.]+: )?([a-z][a-z0-9_]*) = (\S+)$")
LOGS = ("run.log", "post.log", "command.log")


def figures(folder):
    """Figures a run printed as 'name = number', in its deck, post and command logs."""
    found = {}
    for log in LOGS:
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return found


def wall_seconds(folder):
    """Wall time of a run from its files: first written input to last written log."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    logs = [path.stat().st_mtime for path in files if path.suffix == ".log"]
    if not files or not logs:
        return None
    return max(logs) - min(path.stat().st_mtime for path in files)


def failures(folder):
    lines = []
    for log in LOGS:
        path = folder / log
        if path.exists():
            lines += [line.strip() for line in path.read_text(errors="replace").splitlines()
                      if "check failed" in line or re.match(r"^\w+ \w+: ", line)]
    return lines


def print_rst(lines):
    """Simple table; an empty cell prints as '-' so no row reads as a continuation."""
    lines = [[cell or "-" for cell in line] for line in lines]
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    for index, line in enumerate(lines):
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
        if index == 0:
            print(rule)
    print(rule)


def rows():
    spec = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["figure"]: row for row in spec if not row.get("stretch")}


def main():
    limits = rows()
    table = {}
    missing = []
    notes = []
    for bench in BENCHES:
        for corner in CORNERS:
            folders = [folder for runs in RUNS for folder in sorted((runs / bench).glob(f"{corner}_sample_*"))]
            folders = folders or [runs / bench / corner for runs in RUNS if (runs / bench / corner).exists()]
            folders = folders or [RUNS[0] / bench / corner]
            for index, folder in enumerate(folders):
                label = corner if len(folders) == 1 else f"{corner} draw {index + 1}"
                found = figures(folder) if folder.exists() else {}
                if not found:
                    missing.append(f"{bench} {label}: no figures (run missing or crashed)")
                wall = wall_seconds(folder) if folder.exists() else None
                if found and wall is not None:
                    found["run_wall_s"] = wall
                for name, value in found.items():
                    table.setdefault(f"{bench}.{name}", {}).setdefault(corner, []).append((label, value))
                notes += [f"{bench} {label}: {line}" for line in failures(folder)]

    # one column a corner; mismatch draws share a cell
    lines = [["Figure", *CORNERS, "Row"]]
    misses = []
    for figure in sorted(table):
        row = limits.get(figure)
        bound = ""
        if row:
            bound = " ".join(part for part in (f">= {row['min']}" if "min" in row else "",
                                               f"<= {row['max']}" if "max" in row else "") if part)
        cells = []
        for corner in CORNERS:
            texts = []
            for label, value in table[figure].get(corner, []):
                text = f"{value:.4g}"
                if row and (("min" in row and value < row["min"]) or ("max" in row and value > row["max"])):
                    text += " MISS"
                    misses.append(f"{figure} = {value:.4g} at {label} against {bound} ({row['name']})")
                texts.append(text)
            cells.append(" / ".join(texts) or "-")
        lines.append([figure, *cells, bound])
    if RST:
        print_rst(lines)
    else:
        for line in lines[:1] + [["---"] * len(lines[0])] + lines[1:]:
            print("| " + " | ".join(line) + " |")
    print()
    for line in missing:
        print(f"{BULLET}MISSING {line}")
    for line in misses:
        print(f"{BULLET}MISSES ROW {line}")
    for line in notes:
        print(f"{BULLET}NOTE {line}")
    if not misses and not missing:
        print(f"{BULLET}every figure with a row of the specification meets it at every crossing corner")
    if missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
