import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{Path(sys.argv[0]).stem}: {name} is not set")
    return value


def corner_value(parameter):
    return float(environment(f"SIGNOFF_{parameter.upper()}"))


def assemble(deck, folder, parameters):
    """Writes deck into folder for this corner: header and cells first, .param lines replaced,
    spice/ includes copied with $ROOT filled in. Returns the path of the written deck."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted(kit.glob("*.osdi"))))

    source = (ROOT / deck).read_text().splitlines()
    lines = [source[0], f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}"]
    unused = dict(parameters)
    for line in source[1:]:
        match = re.match(r"\.param\s+(\w+)=", line)
        if match and match.group(1) in unused:
            line = f".param {match.group(1)}={unused.pop(match.group(1))}"
        match = re.match(r"\.include\s+(spice/\S+)", line)
        if match:
            copy = folder / Path(match.group(1)).name
            copy.write_text((ROOT / match.group(1)).read_text().replace("$ROOT", str(ROOT)))
            line = f".include {copy}"
        lines.append(line)
    if unused:
        sys.exit(f"{deck}: no .param line for {', '.join(unused)}")
    path = folder / Path(deck).name
    path.write_text("\n".join(lines) + "\n")
    return path


def start(decks):
    """Starts every deck at once, one ngspice thread each, after the co-simulation image is built."""
    subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "all"], check=True)
    processes = []
    for path in decks:
        log = open(path.with_suffix(".log"), "w")
        processes.append((path, subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                                                 stdout=log, stderr=subprocess.STDOUT)))
    return processes


def wait(processes):
    """Waits for every run and stops the bench if any failed."""
    failed = [path for path, process in processes if process.wait() != 0]
    for path in failed:
        print(f"ngspice failed on {path}, see {path.with_suffix('.log')}", file=sys.stderr)
    if failed:
        sys.exit(1)


def run(decks):
    """Runs every deck at once, one ngspice thread each, and stops the bench if any fails."""
    wait(start(decks))


def print_cpu():
    """Prints the CPU seconds of this bench and of every process it waited for."""
    seconds = sum(usage.ru_utime + usage.ru_stime for usage in
                  (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"cpu_seconds = {seconds:.1f}")
