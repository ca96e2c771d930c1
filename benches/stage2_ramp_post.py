import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from watfold import rawfile  # noqa: E402
from watfold.edges import crossings  # noqa: E402

RAMP = (0.1e-6, 1.1e-6)             # y1 ramps between these instants
RANGE_V = 0.6                       # differential swing of the ramp
UNIT_F = 150e-15                    # one 10 x 10 um MIM unit at typical
C2_UNITS = 4
REFERENCE_SLOPE = 1e6               # V/s of the reference ramp


def fail(reason):
    print(f"stage2 ramp check failed: {reason}")
    print("ramp_error_pct = 999")
    sys.exit(1)


def cumulative(time, current):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        vectors = rawfile.read(folder / "stage2_ramp.raw")
    except (rawfile.RawFileError, KeyError) as error:
        fail(str(error))
    time = vectors["time"]
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    real = cumulative(time, vectors["i(vqp)"] - vectors["i(vqn)"])
    # C2 from the reference units between 0.4 and 0.7 V, where C2's plates sit
    reference = (time > 0.4e-6) & (time < 0.7e-6)
    capacitance = np.mean(vectors["i(vcq)"][reference]) / REFERENCE_SLOPE
    nominal = C2_UNITS * UNIT_F
    if not 0.8 * nominal < capacitance < 1.2 * nominal:
        fail(f"reference units give {capacitance * 1e15:.1f} fF, design {nominal * 1e15:.0f} fF")
    vid = vectors["v(y1p)"] - vectors["v(y1n)"]

    # each I window dumps the charge sampled in the G before it
    g_ends = crossings(time, vectors["v(ga)"], level, falling=True)
    rises = crossings(time, vectors["v(ia)"], level, falling=False)
    falls = crossings(time, vectors["v(ia)"], level, falling=True)
    rows = []
    for rise in rises:
        before = g_ends[g_ends < rise]
        after = falls[falls > rise]
        if len(before) == 0 or len(after) == 0 or not RAMP[0] < before[-1] < RAMP[1]:
            continue
        start, end = rise - 0.2e-9, after[0] + 0.2e-9
        sampled = np.interp(before[-1], time, vid)
        rows.append((sampled, np.interp(end, time, real) - np.interp(start, time, real)))
    rows = np.array(rows)
    if len(rows) < 30:
        fail(f"{len(rows)} windows inside the ramp")
    sampled, charge = rows.T
    if np.ptp(sampled) < 0.9 * RANGE_V:
        fail(f"sampled range {np.ptp(sampled):.3f} V")
    # sign and size: the dumped charge must follow the ramp with C2 within 20%
    slope = np.polyfit(sampled, charge, 1)[0]
    if not 0.8 < slope / capacitance < 1.2:
        fail(f"charge moves {slope * 1e15:.1f} fC/V, C2 is {capacitance * 1e15:.1f} fF")

    error_v = charge / capacitance - sampled
    gain = slope / capacitance
    print(f"windows = {len(rows)}")
    print(f"c2_ff = {capacitance * 1e15:.2f}")
    print(f"ramp_gain = {gain:.5f}")
    print(f"ramp_error_max_mv = {np.max(np.abs(error_v)) * 1e3:.3f}")
    print(f"ramp_error_pct = {np.max(np.abs(error_v)) / RANGE_V * 100:.4f}")
    # what is left after a gain and an offset: compression would show here
    offset = np.polyfit(sampled, error_v, 1)[1]
    residual = error_v - np.polyval(np.polyfit(sampled, error_v, 1), sampled)
    print(f"ramp_offset_mv = {offset * 1e3:.3f}")
    print(f"ramp_inl_mv = {np.max(np.abs(residual)) * 1e3:.3f}")

if __name__ == "__main__":
    main()
