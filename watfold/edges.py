import numpy as np


def crossings(time, trace, level, falling):
    """Linearly interpolated crossing times of level, in one direction."""
    above = trace > level
    edges = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    fraction = (level - trace[edges]) / (trace[edges + 1] - trace[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])
