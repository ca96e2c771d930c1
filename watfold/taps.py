import numpy as np

# Each I window sums four (set, coefficient) caps, oldest sample first: x[n-3] .. x[n]
TAP_SCHEDULE = {
    1: ((2, 1), (3, 3), (4, 3), (5, 1)),
    2: ((4, 1), (5, 3), (6, 3), (1, 1)),
    3: ((6, 1), (1, 3), (2, 3), (3, 1)),
}
FS_HZ = 75e6
ALIAS_HZ = 36.5e6


def solve_taps(design, increments):
    """Least-squares tap weights; a rank-deficient design cannot give them."""
    design = np.asarray(design, dtype=float)
    increments = np.asarray(increments, dtype=float)
    if design.ndim != 2 or design.shape[0] != len(increments):
        raise ValueError("design and increments disagree")
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("design matrix is rank-deficient")
    weights, *_ = np.linalg.lstsq(design, increments, rcond=None)
    return weights


def alias_rejection_db(weights, frequency_hz=ALIAS_HZ, sample_rate_hz=FS_HZ):
    weights = np.asarray(weights, dtype=float)
    delays = np.arange(len(weights))
    response = np.sum(weights * np.exp(-2j * np.pi * frequency_hz * delays / sample_rate_hz))
    if abs(weights.sum()) == 0:
        raise ValueError("taps sum to zero")
    if abs(response) == 0:
        return float("inf")
    return float(20 * np.log10(abs(weights.sum()) / abs(response)))


def worst_alias_rejection_db(tap_sets):
    tap_sets = list(tap_sets)
    if not tap_sets:
        raise ValueError("no tap sets")
    return min(alias_rejection_db(taps) for taps in tap_sets)


# STAIRCASE BENCH
# The taps bench holds the input at one level a phase, counted from P1 of cycle 0. Cycles 1 to 5
# run in 0 dB mode and cycles 6 to 10 in 14 dB mode. Window j of cycle m dumps the samples of
# phases 6(m-1) + 2j - 1 to 6(m-1) + 2j + 2.
PHASE_S = 80e-9 / 6
CYCLE_S = 80e-9
STAIRCASE = (
    -2, -3, -2, 2, 3, -3, -2, -2, 3, -2, -2, -2, -2, 3, -1, 3, -2, -3, -1, 1, -3,
    -3, 2, 2, 1, 1, 2, -1, 3, -1, 2, 1, 1, -2, -2, 3, 2, -2, 3, -2, 2, 2, -1, 2,
    -1, -2, -3, -1, -2, 1, -2, 2, 3, -1, -2, 1, 1, 1, -1, 3, -3, -1, -1,
)
LAST_LOW_SAMPLE = 32
MODE_CYCLES = {"low": range(1, 6), "high": range(6, 11)}
DESIGN_TAP_SUM = {"low": 8 / 32, "high": 40 / 32}
# staircase step in differential volts, five times smaller in 14 dB mode for the same output swing
STEP_V = {"low": 0.13, "high": 0.026}
WINDOWS = (1, 2, 3)
# each I starts to rise 0.1 ns after its G ends and is held 1.5 phases less 0.5 ns
I_DELAY_S = 0.1e-9
I_HOLD_S = 1.5 * PHASE_S - 0.5e-9
EDGE_S = 0.1e-9
# read the start before I closes and the end before I starts to open
START_LEAD_S = 0.2e-9
END_LEAD_S = 0.1e-9


def window_samples(cycle, window):
    """Phase indices of the four samples that window `window` of `cycle` dumps, oldest first."""
    first = 6 * (cycle - 1) + 2 * window - 1
    samples = tuple(range(first, first + 4))
    sets = tuple(sample % 6 + 1 for sample in samples)
    if sets != tuple(unit for unit, _ in TAP_SCHEDULE[window]):
        raise ValueError(f"window {window} does not hold the sets of its schedule")
    return samples


def window_times(cycle, window):
    """Start and end read times of one I window, in seconds."""
    middle = {1: (cycle - 1) * CYCLE_S + 5.5 * PHASE_S,
              2: cycle * CYCLE_S + 1.5 * PHASE_S,
              3: cycle * CYCLE_S + 3.5 * PHASE_S}[window]
    rise = middle + I_DELAY_S
    return rise - START_LEAD_S, rise + EDGE_S + I_HOLD_S - END_LEAD_S


def sample_levels(low_step, high_step):
    """Differential input of every phase, in volts."""
    return np.array([level * (low_step if index <= LAST_LOW_SAMPLE else high_step)
                     for index, level in enumerate(STAIRCASE)])


def window_design(mode, window, levels):
    """One row per cycle: the four sampled inputs, oldest first, and a constant for the offset."""
    rows = []
    for cycle in MODE_CYCLES[mode]:
        samples = window_samples(cycle, window)
        if samples[-1] >= len(levels):
            raise ValueError("staircase too short for the window")
        rows.append([levels[index] for index in samples] + [1.0])
    return np.array(rows)


def fit_window_taps(mode, window, levels, starts, ends):
    """Taps of one window in units of Cint, from the output at the start and end of each I.

    The differential output falls by the dumped charge over Cint, so a positive input gives
    positive taps. Returns the four taps and the offset.
    """
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    design = window_design(mode, window, levels)
    if starts.shape != (len(design),) or ends.shape != (len(design),):
        raise ValueError("one start and one end a cycle")
    weights = solve_taps(design, starts - ends)
    return weights[:4], weights[4]


# ARRAY BENCH
# Drawn units of each tap, oldest first: 1 and 3 in 0 dB mode, 5 and 15 with the extras in 14 dB mode
MODE_UNITS = {"low": 1, "high": 5}


def window_units(mode, window):
    return np.array([coefficient * MODE_UNITS[mode] for _, coefficient in TAP_SCHEDULE[window]], dtype=float)


def tap_error(weights, units):
    """Largest departure of a tap from its drawn share, as a fraction of the tap sum."""
    weights = np.asarray(weights, dtype=float)
    units = np.asarray(units, dtype=float)
    if weights.shape != units.shape or weights.sum() == 0 or units.sum() == 0:
        raise ValueError("taps and units disagree")
    return float(np.max(np.abs(weights / weights.sum() - units / units.sum())))
