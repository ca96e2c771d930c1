import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd() / "benches"))
import decks  # noqa: E402
from decks import environment  # noqa: E402

sys.path.insert(0, str(decks.ROOT))
from verify import netlist  # noqa: E402
from watfold import rawfile  # noqa: E402

LIMIT_V = 1.65                      # the kit's rating for the thin-oxide devices
FULL_SCALE = 0.5                    # differential amplitude of a 0 dBFS sine, V
# amplitudes a side: +3.5 dBFS tone; 0 dBFS blocker at 37 MHz plus a -6 dBFS tone
CASES = {
    "overload": {"amp": FULL_SCALE / 2 * 10 ** (3.5 / 20), "bamp": 0.0},
    "blocker": {"amp": FULL_SCALE / 2 * 10 ** (-6 / 20), "bamp": FULL_SCALE / 2},
}
PEAK_TIMES = (0.4e-6, 1.4e-6)
SETTLED = 0.25e-6                   # bias and boost capacitors charged before this
CLASSES = (
    ("bootstrap", lambda path: path.startswith(("xtiming.xbp", "xtiming.xbn"))),
    ("booster", lambda path: path.startswith(("xtiming.xbi", "xtiming.xbg"))),
    ("sampler input switch", lambda path: re_match(r"xsampler\.xm\d[pn]u\d$", path)),
    ("sampler pe switch", lambda path: re_match(r"xsampler\.xm\d[pn][bx]\d$", path)),
    ("sampler dump switch", lambda path: re_match(r"xsampler\.xm\d[pn][de]\d$", path)),
    ("sampler plate short", lambda path: re_match(r"xsampler\.xs\du\d$", path)),
    ("sampler gain steering", lambda path: re_match(r"xsampler\.x[hl]\d[pn]$", path)),
)


def re_match(pattern, text):
    return re.match(pattern, text) is not None


def classify(path):
    for name, test in CLASSES:
        if test(path):
            return name
    return None


def devices(deck):
    """Classified MOS of the run, from the deck and the netlists it was assembled from."""
    library = netlist.subcircuits([environment("SIGNOFF_NETLIST"), deck.parent / "wf_timing.spice"])
    found = netlist.flatten(netlist.cards(deck.read_text()), library)
    kept = [(path, model, nodes, classify(path)) for path, model, nodes in found]
    return [device for device in kept if device[3]]


def worst(vectors, device_list, start):
    time = vectors["time"]
    window = time >= start
    rows = []
    for path, _, nodes, kind in device_list:
        level = {terminal: np.broadcast_to(netlist.vector(vectors, node), time.shape)[window]
                 for terminal, node in nodes.items()}
        figures = {"vgs": np.max(np.abs(level["g"] - level["s"])),
                   "vgd": np.max(np.abs(level["g"] - level["d"])),
                   "vds": np.max(np.abs(level["d"] - level["s"]))}
        rows.append((kind, path, figures))
    return rows


def input_check(vectors, amplitude, blocker):
    """The input must reach both of its peaks inside the run."""
    time = vectors["time"]
    vid = vectors["v(inp)"] - vectors["v(inn)"]
    expected = 2 * (amplitude + blocker)
    reasons = []
    for peak, sign in zip(PEAK_TIMES, (1, -1)):
        near = np.abs(time - peak) < 40e-9
        reached = np.max(sign * vid[near])
        if reached < 0.97 * expected:
            reasons.append(f"input reached {reached:.3f} V differential near {peak * 1e6:.1f} us, "
                           f"expected {expected:.3f} V")
    return reasons


def vboost_check(vectors):
    """vboost must sit at its design value, min(vddd, 1.1 V), within 10%."""
    design = min(decks.corner_value("vddd"), 1.1)
    level = vectors["v(vboost)"][vectors["time"] >= SETTLED]
    if np.min(level) < 0.9 * design or np.max(level) > 1.1 * design:
        return [f"vboost {np.min(level):.3f} to {np.max(level):.3f} V, design {design:.2f} V"]
    return []


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    runs = {}
    for case, levels in CASES.items():
        deck = decks.assemble("benches/stress.sp", folder / case,
                              {"amp": f"{levels['amp']:.6g}", "bamp": f"{levels['bamp']:.6g}"})
        device_list = devices(deck)
        nodes = sorted({node for _, _, terminals, _ in device_list for node in terminals.values()} - {"0"})
        nodes += ["inp", "inn", "vboost"]
        (deck.parent / "saves.spice").write_text(
            "".join(f".save v({node})\n" for node in sorted(set(nodes))))
        runs[case] = (deck, device_list, levels)
    decks.run([deck for deck, _, _ in runs.values()])

    failed = False
    for case, (deck, device_list, levels) in runs.items():
        vectors = rawfile.read(deck.parent / "stress.raw")
        for reason in input_check(vectors, levels["amp"], levels["bamp"]) + vboost_check(vectors):
            print(f"stress {case}: {reason}", file=sys.stderr)
            failed = True
        rows = worst(vectors, device_list, SETTLED)
        print(f"devices_{case} = {len(rows)}")
        overall = 0.0
        for kind, _ in CLASSES:
            members = [row for row in rows if row[0] == kind]
            if not members:
                print(f"stress {case}: no device of class {kind}", file=sys.stderr)
                failed = True
                continue
            label = kind.replace(" ", "_")
            for figure in ("vgs", "vgd", "vds"):
                path, value = max(((row[1], row[2][figure]) for row in members), key=lambda item: item[1])
                print(f"{case}_{label}_{figure}_v = {value:.4f}")
                print(f"# {case} {kind} {figure}: {path}")
                overall = max(overall, value)
        print(f"{case}_worst_v = {overall:.4f}")
        print(f"{case}_margin_v = {LIMIT_V - overall:.4f}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
