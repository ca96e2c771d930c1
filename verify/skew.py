import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd() / "benches"))
import decks  # noqa: E402
from decks import corner_value, environment  # noqa: E402

sys.path.insert(0, str(decks.ROOT))
from watfold import rawfile  # noqa: E402
from watfold.edges import crossings  # noqa: E402

CLOCK_FIRST = 5.025e-9              # 50% of the first clk75 rising edge of the deck
CLOCK_PERIOD = 80e-9 / 6
FRAME = 80e-9
SETTLED = 0.1e-6                    # bias and boost capacitors charged before this
RECORD = 2e-6                       # 25 windows of each line: 3 cycles at 1.5 MHz, 2 of the alias
WINDOWS = 25
LOW_HZ = 1.5e6
ALIAS_HZ = 36.5e6
FS_HZ = 75e6
LOW_V = 0.125                       # amplitudes a side, as in the deck
ALIAS_V = 0.125
UNIT_F = 150e-15                    # one 10 x 10 um MIM unit at typical
TAP_UNITS = 8                       # 1-3-3-1 of the tap units in 0 dB mode
TAPS = np.array([1, 3, 3, 1])
SKEW_TARGET_PS = 3.0


def ideal_gain(frequency):
    """Magnitude of the 1-3-3-1 charge FIR at 75 MS/s, relative to DC."""
    delays = np.arange(len(TAPS))
    return abs(np.sum(TAPS * np.exp(-2j * np.pi * frequency * delays / FS_HZ))) / TAPS.sum()


def pe_skew(vectors, level):
    """Delay of every Pe falling crossing after the clk75 edge that cuts it, by line."""
    time = vectors["time"]
    delays = {}
    for line in range(1, 7):
        falls = crossings(time, vectors[f"v(pe{line})"], level, falling=True)
        falls = falls[falls > SETTLED]
        edges = CLOCK_FIRST + np.floor((falls - CLOCK_FIRST) / CLOCK_PERIOD) * CLOCK_PERIOD
        delays[line] = falls - edges
    return delays


def window_charges(vectors, level):
    """Differential charge each I window dumps, by line, with the window rise times."""
    time = vectors["time"]
    current = vectors["i(vqp)"] - vectors["i(vqn)"]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    windows = {}
    for line in (1, 2, 3):
        trace = vectors[f"v(i{line})"]
        rises = crossings(time, trace, level, falling=False)
        falls = crossings(time, trace, level, falling=True)
        rows = []
        for rise in rises:
            later = falls[falls > rise]
            if len(later) == 0:
                continue
            start, end = rise - 1e-9, later[0] + 1e-9
            rows.append((rise, np.interp(end, time, charge) - np.interp(start, time, charge)))
        windows[line] = np.array(rows)
    return windows


def tone_fit(instants, values):
    """Amplitudes of the pass-band tone and the alias in one least-squares fit with an offset."""
    columns = [np.ones_like(instants)]
    for frequency in (LOW_HZ, ALIAS_HZ):
        columns += [np.cos(2 * np.pi * frequency * instants), np.sin(2 * np.pi * frequency * instants)]
    (_, a, b, c, d), *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return np.hypot(a, b), np.hypot(c, d)


def main():
    # "floor" runs the same deck with no 36.5 MHz tone: what it reads as alias is the method's floor
    floor = sys.argv[1:] == ["floor"]
    folder = Path(environment("SIGNOFF_DIR"))
    deck = decks.assemble("benches/skew.sp", folder / ("floor" if floor else "0db"),
                          {"aalias": 0} if floor else {})
    decks.run([deck])
    vectors = rawfile.read(deck.parent / "skew.raw")
    level = corner_value("vddd") / 2
    reasons = []

    delays = pe_skew(vectors, level)
    expected_falls = int(RECORD / FRAME)
    means = {}
    for line, values in delays.items():
        if len(values) < expected_falls or np.ptp(values) > CLOCK_PERIOD / 2:
            reasons.append(f"pe{line}: {len(values)} falling edges, delays spread {np.ptp(values) * 1e12:.0f} ps")
            continue
        means[line] = values.mean()
        print(f"pe{line}_delay_ps = {means[line] * 1e12:.2f}")
    frames = min(len(values) for values in delays.values())
    per_frame = np.array([[delays[line][frame] for line in range(1, 7)] for frame in range(frames)])
    spread = np.ptp(list(means.values())) * 1e12 if len(means) == 6 else 999.0
    worst_frame = np.max(np.ptp(per_frame, axis=1)) * 1e12 if frames else 999.0

    windows = window_charges(vectors, level)
    rejections = []
    for line, rows in windows.items():
        kept = rows[rows[:, 0] >= SETTLED][:WINDOWS] if len(rows) else rows
        if len(kept) != WINDOWS:
            reasons.append(f"i{line}: {len(kept)} windows in the record")
            continue
        # nominal instants, so edge timing noise does not enter the fit
        instants = kept[0, 0] + FRAME * np.arange(len(kept))
        low, alias = tone_fit(instants, kept[:, 1])
        dc_gain = low / (2 * LOW_V * ideal_gain(LOW_HZ))
        nominal = TAP_UNITS * UNIT_F
        print(f"i{line}_tap_sum_pf = {dc_gain * 1e12:.4f}")
        if not 0.8 * nominal < dc_gain < 1.2 * nominal:
            reasons.append(f"i{line}: tap sum {dc_gain * 1e12:.3f} pF, design {nominal * 1e12:.2f} pF")
            continue
        rejection = 20 * np.log10(dc_gain * 2 * ALIAS_V / alias)
        print(f"i{line}_alias_rejection_db = {rejection:.2f}")
        rejections.append(rejection)

    for reason in reasons:
        print(f"skew: {reason}", file=sys.stderr)
    # a dead line or window prints figures that fail
    print(f"pe_skew_ps = {spread:.2f}")
    print(f"pe_skew_worst_frame_ps = {worst_frame:.2f}")
    print(f"pe_skew_target_ps = {SKEW_TARGET_PS:.1f}")
    name = "floor_rejection_db" if floor else "alias_rejection_db"
    print(f"{name} = {min(rejections) if len(rejections) == 3 else 0.0:.2f}")
    print(f"ideal_alias_rejection_db = {-20 * np.log10(ideal_gain(ALIAS_HZ)):.2f}")
    print(f"vboost_v = {np.mean(vectors['v(vboost)'][vectors['time'] > SETTLED]):.4f}")


if __name__ == "__main__":
    main()
