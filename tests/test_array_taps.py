import numpy as np
import pytest

from watfold import taps


def test_window_units_follow_the_schedule():
    assert list(taps.window_units("low", 1)) == [1, 3, 3, 1]
    assert list(taps.window_units("high", 2)) == [5, 15, 15, 5]


def test_tap_error_is_zero_for_drawn_ratios_at_any_scale():
    units = taps.window_units("low", 3)
    assert taps.tap_error(0.1517 * units, units) == pytest.approx(0.0, abs=1e-15)


def test_tap_error_reads_one_tap_off_its_share():
    units = np.array([1.0, 3.0, 3.0, 1.0])
    weights = units.copy()
    weights[3] *= 1.001
    # the fourth tap holds 1/8 of the sum and moves by 0.1%, the others shrink by as much in total
    assert taps.tap_error(weights, units) == pytest.approx(0.125 * 0.001 * (1 - 0.125) / (1 + 0.000125), rel=1e-6)


def test_tap_error_refuses_unlike_shapes():
    with pytest.raises(ValueError):
        taps.tap_error([1, 3, 3], [1, 3, 3, 1])
