import numpy as np

CONFIRM = 8             # windows that must stay within limits at the end of the run


def window_averages(time, traces, start, window):
    """Average of each trace over consecutive windows from start to the end of the run."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be a strictly increasing vector")
    count = int((time[-1] - start) // window)
    if count < CONFIRM:
        raise ValueError("run too short for the confirmation windows")
    starts = start + window * np.arange(count)
    averages = {}
    for name, trace in traces.items():
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise ValueError(f"trace {name} is missing or not finite")
        cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (trace[1:] + trace[:-1]) / 2)])
        edges = np.interp(np.append(starts, starts[-1] + window), time, cumulative)
        averages[name] = np.diff(edges) / window
    return starts, averages


def settle_time(starts, averages, targets):
    """Start of the first window after which every average stays within target +- tolerance.

    targets maps each trace to (design value, tolerance); the design value never comes from the
    run itself. None when the last CONFIRM windows are not all within limits.
    """
    inside = np.ones(len(starts), dtype=bool)
    for name, (value, tolerance) in targets.items():
        if tolerance <= 0:
            raise ValueError(f"tolerance of {name} must be positive")
        inside &= np.abs(averages[name] - value) <= tolerance
    if not np.all(inside[-CONFIRM:]):
        return None
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if len(outside) else 0
    return float(starts[first])
