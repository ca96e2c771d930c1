import math
import sys
from pathlib import Path

import numpy as np

import decks
from decks import corner_value, environment

sys.path.insert(0, str(decks.ROOT))
from watfold import conversion, gain, rawfile, spectrum  # noqa: E402

FULL_SCALE = 0.5                    # differential amplitude of a 0 dBFS sine, V
CYCLES = 3
KEPT = 128
SETTLE = 16
OUTPUT_PERIOD = 80e-9 / 3
FIRST_EDGE = 5.025e-9               # first clk75 rising crossing of the deck
CLOCK_PERIOD = 80e-9 / 6
RESET_RELEASE = 40.05e-9
MODES = {"0db": (0, -6.0, 1.0), "14db": (1, -20.0, 5.0)}   # gain_hi, input level, nominal gain
SOURCES = {"vsa": "vdd", "vsd": "vddd", "vcms": "vcm", "vrps": "vrefp", "vrns": "vrefn"}


def start(mode):
    gain_hi, level_dbfs, _ = MODES[mode]
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    folder = Path(environment("SIGNOFF_DIR")) / mode
    deck = decks.assemble("benches/modulator.sp", folder, {"gainhi": gain_hi, "amp": f"{amplitude:.6g}"})
    return deck, amplitude


def first_window():
    """Start of P1: the first rising clock edge after reset is released."""
    edges = math.ceil((RESET_RELEASE - FIRST_EDGE) / CLOCK_PERIOD)
    return FIRST_EDGE + edges * CLOCK_PERIOD


def output_stream(vectors, threshold):
    """Kept output levels in full scale and the instants they were read at."""
    # the output register moves at the end of each G window, mid P2, P4 and P6
    updates = first_window() + 20e-9 + OUTPUT_PERIOD * np.arange(SETTLE + KEPT)
    instants = updates[SETTLE:] + OUTPUT_PERIOD / 2
    lines = [vectors[f"v(q{bit})"] for bit in range(4)]
    return conversion.levels(conversion.sample_codes(vectors["time"], lines, instants, threshold)), instants


def measure(deck, amplitude, nominal):
    vectors = rawfile.read(deck.parent / "modulator.raw")
    time = vectors["time"]
    output, instants = output_stream(vectors, corner_value("vddd") / 2)

    # nominal output at the same instants, for the sign and size check only
    frequency = CYCLES / (KEPT * OUTPUT_PERIOD)
    reference = nominal * amplitude / FULL_SCALE * np.sin(2 * np.pi * frequency * instants)
    reasons = conversion.converts(output, reference, CYCLES)
    fitted, _, _ = spectrum.sine_fit(output, CYCLES)

    # power from every supply and reference source over the kept window
    window = (time >= instants[0]) & (time <= instants[-1])
    power = 0.0
    for source, parameter in SOURCES.items():
        current = vectors[f"i({source})"][window]
        average = np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])
        power -= corner_value(parameter) * average
    return fitted, gain.gain_db(fitted, amplitude / FULL_SCALE), power, reasons


def main():
    runs = {mode: start(mode) for mode in MODES}
    decks.run([deck for deck, _ in runs.values()])
    results = {mode: measure(deck, amplitude, MODES[mode][2]) for mode, (deck, amplitude) in runs.items()}
    for mode, (fitted, gain_db, power, reasons) in results.items():
        print(f"amplitude_{mode}_fs = {fitted:.5f}")
        print(f"power_{mode}_mw = {power * 1e3:.4f}")
        for reason in reasons:
            print(f"modulator {mode}: {reason}", file=sys.stderr)

    dead = any(reasons for *_, reasons in results.values())
    gain_0db = results["0db"][1]
    step = results["14db"][1] - gain_0db
    power = max(power for _, _, power, _ in results.values())
    # a stream that does not follow its input prints figures that fail their rows
    print(f"gain_0db_db = {-99.0 if dead else gain_0db:.4f}")
    print(f"gain_step_db = {0.0 if dead else step:.4f}")
    print(f"power_mw = {999.0 if dead else power * 1e3:.4f}")


if __name__ == "__main__":
    main()
