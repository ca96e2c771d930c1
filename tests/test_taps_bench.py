import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from watfold import taps

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "taps.sp"
POST = ROOT / "benches" / "taps_post.py"
IDEAL = np.array([1, 3, 3, 1]) / 32 * 0.985


# SYNTHETIC BENCH OUTPUT
def window_taps(mode, window, weights):
    return weights[(mode, window)] if isinstance(weights, dict) else weights


def synthetic_vectors(weights=IDEAL, high_factor=5.0, offset=1e-4, vdd=1.2, lagging=None, kept=None):
    """Outputs that a circuit with the given taps would give, reset to zero in every G.

    The window `lagging` (cycle, window) reaches only 80% of its step 3 ns after the start and
    creeps to the rest by its end. The window `kept` starts from a fifth of the previous end, as
    after an incomplete reset.
    """
    levels = taps.sample_levels(taps.STEP_V["low"], taps.STEP_V["high"])
    points = [(0.0, 0.0)]
    for mode in ("low", "high"):
        scale = 1.0 if mode == "low" else high_factor
        for cycle in taps.MODE_CYCLES[mode]:
            for window in taps.WINDOWS:
                start, end = taps.window_times(cycle, window)
                samples = taps.window_samples(cycle, window)
                charge = scale * np.dot(window_taps(mode, window, weights), levels[list(samples)])
                early = 0.8 if (cycle, window) == lagging else 1.0
                base = 0.2 * points[-2][1] if (cycle, window) == kept else 0.0
                points += [(start - 0.05e-9, base), (start + 0.05e-9, base),
                           (start + 3e-9, base + early * (-charge - offset)),
                           (end + 0.05e-9, base - charge - offset),
                           (end + 0.5e-9, 0.0)]
    points.append((870e-9, 0.0))
    points.sort()
    time = np.array([point[0] for point in points])
    difference = np.array([point[1] for point in points])
    return {"time": time, "v(outp)": 0.57 + difference / 2, "v(outn)": 0.57 - difference / 2,
            "v(sump)": np.full(len(time), 0.25), "v(sumn)": np.full(len(time), 0.25),
            "v(vcmi)": np.full(len(time), 0.255), "v(vboost)": np.full(len(time), min(vdd, 1.1))}


def write_raw(path, vectors):
    names = list(vectors)
    length = len(vectors["time"])
    lines = ["Title: written by tests/test_taps_bench.py", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {length}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(length):
        values = [f"{vectors[name][point]:.12e}" for name in names]
        lines.append(f"{point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder, vdd=1.2):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures


# FIT
def test_fit_recovers_taps_and_offset():
    levels = taps.sample_levels(taps.STEP_V["low"], taps.STEP_V["high"])
    weights = np.array([0.031, 0.0925, 0.0921, 0.0308])
    for mode in ("low", "high"):
        for window in taps.WINDOWS:
            design = taps.window_design(mode, window, levels)
            ends = -(design[:, :4] @ weights) - 2e-4
            fitted, offset = taps.fit_window_taps(mode, window, levels, np.zeros(len(ends)), ends)
            assert fitted == pytest.approx(weights, rel=1e-9)
            assert offset == pytest.approx(2e-4, rel=1e-6)


def test_windows_follow_the_schedule_and_time_order():
    for window in taps.WINDOWS:
        sets = [sample % 6 + 1 for sample in taps.window_samples(3, window)]
        assert sets == [unit for unit, _ in taps.TAP_SCHEDULE[window]]
    times = [taps.window_times(cycle, window) for cycle in range(1, 11) for window in taps.WINDOWS]
    flat = [moment for pair in times for moment in pair]
    assert flat == sorted(flat)
    assert times[0][1] - times[0][0] == pytest.approx(20e-9 - 0.3e-9, abs=1e-12)


def test_fit_refuses_wrong_counts():
    levels = taps.sample_levels(taps.STEP_V["low"], taps.STEP_V["high"])
    with pytest.raises(ValueError):
        taps.fit_window_taps("low", 1, levels, np.zeros(4), np.zeros(4))


# DECK AGREES WITH THE FIT
def test_deck_staircase_matches_the_fit():
    text = DECK.read_text()
    steps = {name: float(value) for name, value in re.findall(r"^\.param (alow|ahigh)=(\S+)$", text, re.M)}
    assert steps == {"alow": taps.STEP_V["low"], "ahigh": taps.STEP_V["high"]}
    source = re.search(r"^vinp inp_s 0 pwl\((.*?)\)\s*$", text, re.M | re.S).group(1)
    pairs = re.findall(r"\{(\d+)\*tp\+0\.4n\} \{vcm(?:([+-])([\d.]+)\*(alow|ahigh))?\}", source)
    levels = {}
    for phase, sign, size, step in pairs:
        value = 0.0 if not sign else (1 if sign == "+" else -1) * 2 * float(size)
        levels[int(phase)] = (value, step)
    for index, level in enumerate(taps.STAIRCASE):
        value, step = levels[index]
        assert value == level
        assert step == ("alow" if index <= taps.LAST_LOW_SAMPLE else "ahigh")
    stop = float(re.search(r"^tran \S+ (\S+)n$", text, re.M).group(1)) * 1e-9
    assert stop > taps.window_times(max(taps.MODE_CYCLES["high"]), 3)[1]


# POST SCRIPT
def test_post_reads_ideal_taps(tmp_path):
    write_raw(tmp_path / "taps.raw", synthetic_vectors())
    code, figures = run_post(tmp_path)
    assert code == 0
    assert float(figures["alias_rejection_db"]) == pytest.approx(82.7, abs=0.2)
    assert float(figures["tap_sum_high_i2_ratio"]) == pytest.approx(0.985, abs=1e-3)


def test_post_takes_the_worst_window_and_mode(tmp_path):
    weights = {(mode, window): IDEAL for mode in ("low", "high") for window in taps.WINDOWS}
    weights[("high", 2)] = IDEAL * np.array([1.0, 1.002, 1.0, 1.0])
    write_raw(tmp_path / "taps.raw", synthetic_vectors(weights))
    code, figures = run_post(tmp_path)
    expected = taps.alias_rejection_db(weights[("high", 2)])
    assert code == 0
    assert float(figures["alias_rejection_db"]) == pytest.approx(expected, abs=0.01)
    assert float(figures["alias_rejection_high_db"]) == pytest.approx(expected, abs=0.01)
    assert float(figures["alias_rejection_low_db"]) > expected + 10


def test_post_catches_swapped_outer_and_inner_tap(tmp_path):
    write_raw(tmp_path / "taps.raw", synthetic_vectors(np.array([3, 1, 3, 1]) / 32 * 0.985))
    code, figures = run_post(tmp_path)
    assert float(figures["alias_rejection_db"]) < 20


@pytest.mark.parametrize("case", ["dead", "inverted", "no_gain_step", "unsettled", "kept", "truncated", "missing"])
def test_post_fails_a_circuit_that_did_not_work(tmp_path, case):
    if case == "dead":
        write_raw(tmp_path / "taps.raw", synthetic_vectors(IDEAL * 0, offset=0))
    elif case == "inverted":
        write_raw(tmp_path / "taps.raw", synthetic_vectors(-IDEAL))
    elif case == "no_gain_step":
        write_raw(tmp_path / "taps.raw", synthetic_vectors(high_factor=1.0))
    elif case == "unsettled":
        write_raw(tmp_path / "taps.raw", synthetic_vectors(lagging=(8, 2)))
    elif case == "kept":
        write_raw(tmp_path / "taps.raw", synthetic_vectors(kept=(3, 3)))
    elif case == "truncated":
        write_raw(tmp_path / "taps.raw", synthetic_vectors())
        text = (tmp_path / "taps.raw").read_text()
        (tmp_path / "taps.raw").write_text(text[: len(text) // 2])
    code, figures = run_post(tmp_path)
    assert code != 0
    assert float(figures["alias_rejection_db"]) == 0
