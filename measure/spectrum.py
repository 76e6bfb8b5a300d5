import math

import numpy as np


def power_spectrum(codes):
    """Power in each bin from DC to Nyquist, DC removed, without window."""
    samples = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    power[-1] /= 2  # the Nyquist bin has no mirror
    return power


def sine_figures(codes, signal_bin):
    """SNDR, ENOB and SFDR of a coherently sampled sine, without window."""
    samples = np.asarray(codes, dtype=float)
    count = len(samples)
    if count < 8 or count & (count - 1):
        raise ValueError(f"{count} samples: a power of two of at least 8 is needed")
    if not 0 < signal_bin < count // 2:
        raise ValueError(f"signal bin {signal_bin} outside 1..{count // 2 - 1}")
    if math.gcd(signal_bin, count) != 1:
        raise ValueError(f"signal bin {signal_bin} shares a factor with {count}: not coherent")
    power = power_spectrum(samples)
    signal = power[signal_bin]
    rest = np.delete(power, signal_bin)
    if signal <= 0:
        raise ValueError("no signal")
    noise = rest.sum()
    sndr = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    spur = rest.max()
    sfdr = 10 * math.log10(signal / spur) if spur > 0 else math.inf
    return {"sndr_db": sndr, "enob": (sndr - 1.76) / 6.02, "sfdr_dbc": sfdr}


def harmonics(codes, signal_bin, orders=(2, 3, 4, 5)):
    """Each harmonic's power against the signal in dBc, folded into the first Nyquist zone."""
    power = power_spectrum(codes)
    count = len(codes)
    levels = {}
    for order in orders:
        place = (order * signal_bin) % count
        place = min(place, count - place)
        levels[order] = 10 * math.log10(power[place] / power[signal_bin]) if power[place] > 0 else -math.inf
    return levels

