import math
import sys
from pathlib import Path

import numpy as np

import decks
import model as model_bench
from decks import corner_value, environment

sys.path.insert(0, str(decks.ROOT))
from watfold import conversion, edges, gain, rawfile, spectrum  # noqa: E402

FULL_SCALE = 0.5                    # differential amplitude of a 0 dBFS sine, V
CYCLES = 3
KEPT = 128
SETTLE = 16
OUTPUT_PERIOD = 80e-9 / 3
FIRST_EDGE = 5.025e-9               # first clk75 rising crossing of the deck
CLOCK_PERIOD = 80e-9 / 6
RESET_RELEASE = 40.05e-9
STROBE_DELAY = 2e-9                 # latest valid rise after its falling clock edge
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
    count = math.ceil((RESET_RELEASE - FIRST_EDGE) / CLOCK_PERIOD)
    return FIRST_EDGE + count * CLOCK_PERIOD


def output_stream(vectors, threshold):
    """Kept output levels in full scale, the instants they were read at, and what is wrong with
    the valid strobe."""
    # the word and valid move on the falling edge that closes each G window, mid P2, P4 and P6
    updates = first_window() + 20e-9 + OUTPUT_PERIOD * np.arange(SETTLE + KEPT)
    time, strobe = vectors["time"], vectors["v(valid)"]
    rises = edges.crossings(time, strobe, threshold, falling=False)
    reasons = []

    # one strobe for each update, rising with it and high for one clock period
    first = np.searchsorted(rises, updates)
    rise = rises[np.minimum(first, len(rises) - 1)] if len(rises) else np.full(len(updates), np.inf)
    missed = (first >= len(rises)) | (rise - updates > STROBE_DELAY)
    if np.any(missed):
        reasons.append(f"valid did not rise at {np.count_nonzero(missed)} of {len(updates)} updates")
        rise = updates
    high = np.interp(rise + CLOCK_PERIOD / 2, time, strobe) > threshold
    low = np.interp(rise + 3 * CLOCK_PERIOD / 2, time, strobe) < threshold
    if not np.all(high & low):
        reasons.append(f"valid not high for one clock period at {np.count_nonzero(~(high & low))} updates")

    # read each word mid strobe
    instants = rise[SETTLE:] + CLOCK_PERIOD / 2
    lines = [vectors[f"v(word{bit})"] for bit in range(conversion.WORD_BITS)]
    words = conversion.sample_words(time, lines, instants, threshold)
    if np.any(words > conversion.LEVELS):
        reasons.append(f"{np.count_nonzero(words > conversion.LEVELS)} words above 4")
        words = np.minimum(words, conversion.LEVELS)
    return conversion.levels(words), instants, reasons


def measure(deck, amplitude, nominal):
    vectors = rawfile.read(deck.parent / "modulator.raw")
    time = vectors["time"]
    output, instants, strobe_reasons = output_stream(vectors, corner_value("vddd") / 2)

    # nominal output at the same instants, for the sign and size check only
    frequency = CYCLES / (KEPT * OUTPUT_PERIOD)
    reference = nominal * amplitude / FULL_SCALE * np.sin(2 * np.pi * frequency * instants)
    reasons = strobe_reasons + conversion.converts(output, reference, CYCLES)
    fitted, _, _ = spectrum.sine_fit(output, CYCLES)

    # power from every supply and reference source over the kept window
    window = (time >= instants[0]) & (time <= instants[-1])
    power = 0.0
    for source, parameter in SOURCES.items():
        current = vectors[f"i({source})"][window]
        average = np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])
        power -= corner_value(parameter) * average
    return fitted, gain.gain_db(fitted, amplitude / FULL_SCALE), power, reasons


def fit_model():
    """The model fitted to its block benches at this corner, None when one of them failed its own
    check, and whether an ngspice run failed."""
    try:
        params, _ = model_bench.fit(Path(environment("SIGNOFF_DIR")) / "model")
        return params, False
    except model_bench.BlockError as error:
        print(f"modulator: a block bench of the model failed its own check: {error}", file=sys.stderr)
        return None, False
    except SystemExit:
        return None, True


def main():
    runs = {mode: start(mode) for mode in MODES}
    # the model's block benches run one after the other beside the two transistor runs
    processes = decks.start([deck for deck, _ in runs.values()])
    params, crashed = fit_model()
    decks.wait(processes)
    if crashed:
        sys.exit(1)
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

    # MODEL AGREEMENT
    # the model on the same 0 dB input, fitted amplitudes compared in percent of full scale
    if params is None:
        print("model_error_pct = 999")
        return
    fitted, _, _, _ = results["0db"]
    modelled = model_bench.fitted_amplitude(params, runs["0db"][1] / FULL_SCALE, CYCLES, KEPT)
    print(f"amplitude_0db_model_fs = {modelled:.5f}")
    print(f"model_error_pct = {999.0 if dead else 100 * abs(modelled - fitted):.3f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        decks.print_cpu()
