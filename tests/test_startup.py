import sys
from pathlib import Path

import numpy as np
import pytest

from watfold import startup

WINDOW = 10e-9


def traces_settling_at(settle, length=400e-9):
    time = np.linspace(0, length, 4001)
    current = np.where(time < settle, 2.0, 5.0)
    return time, {"unit_ua": current}


def test_settle_time_found():
    time, traces = traces_settling_at(123e-9)
    starts, averages = startup.window_averages(time, traces, 0.0, WINDOW)
    settled = startup.settle_time(starts, averages, {"unit_ua": (5.0, 0.25)})
    assert settled == pytest.approx(130e-9)


def test_never_settled_is_none():
    time, traces = traces_settling_at(123e-9)
    starts, averages = startup.window_averages(time, traces, 0.0, WINDOW)
    # a design value off by a factor of two is never reached
    assert startup.settle_time(starts, averages, {"unit_ua": (10.0, 0.5)}) is None
    assert startup.settle_time(starts, averages, {"unit_ua": (2.5, 0.125)}) is None


def test_late_excursion_counts():
    time, traces = traces_settling_at(50e-9)
    traces["unit_ua"] = np.where((time > 200e-9) & (time < 215e-9), 4.0, traces["unit_ua"])
    starts, averages = startup.window_averages(time, traces, 0.0, WINDOW)
    assert startup.settle_time(starts, averages, {"unit_ua": (5.0, 0.25)}) == pytest.approx(220e-9)


def test_worst_trace_sets_the_time_in_either_order():
    time = np.linspace(0, 400e-9, 4001)
    early = np.where(time < 60e-9, 0.0, 1.0)
    late = np.where(time < 150e-9, 0.0, 1.0)
    targets = {"a": (1.0, 0.05), "b": (1.0, 0.05)}
    for first, second in ((early, late), (late, early)):
        starts, averages = startup.window_averages(time, {"a": first, "b": second}, 0.0, WINDOW)
        assert startup.settle_time(starts, averages, targets) == pytest.approx(150e-9)


def test_bad_inputs_fail():
    time, traces = traces_settling_at(50e-9)
    with pytest.raises(ValueError):
        startup.window_averages(time, {"unit_ua": traces["unit_ua"][:-1]}, 0.0, WINDOW)
    with pytest.raises(ValueError):
        startup.window_averages(time, {"unit_ua": np.full(len(time), np.nan)}, 0.0, WINDOW)
    with pytest.raises(ValueError):
        startup.window_averages(time[:20], {"unit_ua": traces["unit_ua"][:20]}, 0.0, WINDOW)


def test_bench_record_fails_a_late_start():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import startup as bench

    # the latest start the record can confirm, with CONFIRM windows after it
    time = np.linspace(0, bench.RECORD_END, 30001)
    latest = bench.RAMP_END + (bench.RECORD_WINDOWS - startup.CONFIRM) * bench.WINDOW
    targets = {"unit_ua": (5.0, 0.25)}
    results = []
    for settle in (latest, latest + bench.WINDOW / 2):
        traces = {"unit_ua": np.where(time < settle, 2.0, 5.0)}
        starts, averages = startup.window_averages(time, traces, bench.RAMP_END, bench.WINDOW)
        assert len(starts) == bench.RECORD_WINDOWS
        results.append(startup.settle_time(starts, averages, targets))
    assert results[0] == pytest.approx(latest)
    assert results[1] is None
