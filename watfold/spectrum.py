import numpy as np


def sine_fit(samples, cycles):
    """Amplitude, phase and offset of a sine with a known whole number of cycles in the record."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 or not np.all(np.isfinite(samples)):
        raise ValueError("record must be a finite vector of at least four samples")
    angle = 2 * np.pi * cycles * np.arange(len(samples)) / len(samples)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(offset)


def blackman_harris(length):
    """Four-term Blackman-Harris window."""
    n = np.arange(length)
    return (0.35875 - 0.48829 * np.cos(2 * np.pi * n / length)
            + 0.14128 * np.cos(4 * np.pi * n / length) - 0.01168 * np.cos(6 * np.pi * n / length))


def sndr_db(samples, cycles, band_bins, signal_bins=3, dc_bins=3):
    """Blackman-Harris windowed SNDR of a coherent tone, noise and distortion up to band_bins."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if not 0 < cycles < band_bins <= length // 2:
        raise ValueError("tone must lie inside the band")
    power = np.abs(np.fft.rfft((samples - samples.mean()) * blackman_harris(length))) ** 2
    signal = power[max(cycles - signal_bins, 0):cycles + signal_bins + 1].sum()
    band = power[dc_bins + 1:band_bins + 1].sum()
    noise = band - signal
    if signal <= 0 or noise <= 0:
        raise ValueError("no signal or no noise in band")
    return float(10 * np.log10(signal / noise))
