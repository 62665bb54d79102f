import numpy as np

SEGMENTS = 16
FIXED_UNITS = 87            # the DAC's fixed branch, in units


def dac_current(unit_current, code):
    """I = u (87 + code): the fixed branch and the binary branches steered to TOP."""
    return unit_current * (FIXED_UNITS + int(code))


def taps(segment_ohm, gradient, current):
    """V_k = I R_seg (k + g k (k - 16) / 2) for k = 1..15. Segment j from the bottom has
    R_j = R_seg (1 + g (j - 8.5)), and TOP is fed by a current, so every tap carries all of it."""
    k = np.arange(1, SEGMENTS)
    return current * segment_ohm * (k + gradient * k * (k - SEGMENTS) / 2)


def fit(tap_volts, top_volts, current):
    """(R_seg, g) from an operating point: segment j reads R_j = (V_j - V_(j-1)) / I with the
    bottom at 0 V, and a straight line through the 16 values gives the mean and the step."""
    volts = np.concatenate([[0.0], np.asarray(tap_volts, dtype=float), [float(top_volts)]])
    if volts.size != SEGMENTS + 1 or not np.all(np.isfinite(volts)):
        raise ValueError(f"need 15 finite taps and TOP, got {volts[1:].tolist()}")
    if not (np.isfinite(current) and current > 0):
        raise ValueError(f"ladder current {current} is not positive")
    resistance = np.diff(volts) / current
    if np.any(resistance <= 0):
        raise ValueError(f"a segment reads {resistance.min():.4g} ohm: taps out of order")
    position = np.arange(1, SEGMENTS + 1) - (SEGMENTS + 1) / 2
    mean = float(resistance.mean())
    step = float(np.sum(position * resistance) / np.sum(position ** 2))
    return mean, step / mean
