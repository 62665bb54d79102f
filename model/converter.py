import math

import numpy as np

from model import comparator, ladder, track_hold
from model.parameters import polynomial

SAMPLE_RATE = 100e6
RECORD = 4096
CYCLES = 2011                   # coherent: 49.10 MHz, prime to the record
WINDOW = (0.0, 0.4)
BACKOFF_DB = 0.1                # the sine peaks 0.1 dB inside the window
NTRANS = 15


def transition_levels(p, trim_code=None):
    """T1..T15 as DC inputs: tap k from the ladder, the slice's offset at that tap, and the
    hold transfer undone. The trim code defaults to the die's own."""
    code = p.trim_code if trim_code is None else trim_code
    taps = ladder.taps(p.segment_ohm, p.gradient, ladder.dac_current(p.unit_current, code))
    return track_hold.input_for(comparator.trip(taps, p.offset), p.hold)


def agreement_lsb(predicted, measured, lsb=0.025):
    """Root mean square of predicted less measured transition levels, in LSB."""
    predicted = np.asarray(predicted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    for name, levels in (("predicted", predicted), ("measured", measured)):
        if levels.shape != (NTRANS,) or not np.all(np.isfinite(levels)):
            raise ValueError(f"{name}: need {NTRANS} finite levels, got {levels.tolist()}")
    return float(np.sqrt(np.mean((predicted - measured) ** 2)) / lsb)


def sine_input(record=RECORD, cycles=CYCLES, window=WINDOW, backoff_db=BACKOFF_DB, phase=0.3):
    """(centre, amplitude, phases of the samples) of a coherent sine across the window."""
    if not 0 < cycles < record / 2 or math.gcd(int(cycles), int(record)) != 1:
        raise ValueError(f"{cycles} cycles in {record} samples is not coherent and prime")
    low, high = window
    centre = (low + high) / 2
    amplitude = (high - low) / 2 * 10 ** (-backoff_db / 20)
    phases = 2 * np.pi * cycles * np.arange(record) / record + phase
    return centre, amplitude, phases


def thermometer_to_code(above):
    """The controller's encoder: majority of three neighbours with t0 = 1 and t16 = 0, then the
    ones count. `above` holds one row of 15 decisions a conversion."""
    above = np.asarray(above, dtype=bool)
    if above.ndim != 2 or above.shape[1] != NTRANS:
        raise ValueError(f"decisions of shape {above.shape}, not (n, {NTRANS})")
    n = above.shape[0]
    t = np.hstack([np.ones((n, 1), bool), above, np.zeros((n, 1), bool)])
    low, mid, high = t[:, :-2], t[:, 1:-1], t[:, 2:]
    corrected = (low & mid) | (mid & high) | (low & high)
    return corrected.sum(axis=1)


def codes_of(vh, levels, p, rng, capture_time):
    """Codes of a record of tracked inputs (volts at the sampling instants) against transition
    levels T1..T15. Each conversion adds kT/C once and comparator noise to each slice; slice k's
    level moves by +memory/2 after a high decision and by -memory/2 after a low one; an input
    inside the metastable window decides at random."""
    vh = np.asarray(vh, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (NTRANS,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"need {NTRANS} finite transition levels, got {levels.tolist()}")
    if vh.ndim != 1 or vh.size == 0 or not np.all(np.isfinite(vh)):
        raise ValueError("the record is empty or holds a non-finite input")
    memory = polynomial(p.memory, levels)
    window = comparator.metastable_window(p.regeneration_tau, p.decision_time,
                                          p.decision_overdrive, capture_time)
    sampled = vh + p.ktc_noise * rng.standard_normal(vh.size)
    seen = sampled[:, None] + p.comparator_noise * rng.standard_normal((vh.size, NTRANS))
    coin = rng.random((vh.size, NTRANS)) < 0.5
    above = np.empty((vh.size, NTRANS), dtype=bool)
    previous = np.zeros(NTRANS, dtype=bool)
    for n in range(vh.size):
        overdrive = seen[n] - (levels + np.where(previous, memory / 2, -memory / 2))
        above[n] = np.where(np.abs(overdrive) < window, coin[n], overdrive > 0)
        previous = above[n]
    return thermometer_to_code(above)


def sndr_db(codes, cycles=CYCLES):
    """Signal to noise and distortion of a coherent record: the sine's bin against every other
    bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8 or not np.all(np.isfinite(codes)):
        raise ValueError("need a record of finite codes")
    if not 0 < cycles < codes.size / 2:
        raise ValueError(f"bin {cycles} is outside a record of {codes.size}")
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[0] = 0.0
    if codes.size % 2 == 0:
        power[-1] /= 2          # Nyquist's bin has no mirror image
    signal = power[cycles]
    rest = power.sum() - signal
    if not signal > 0 or not rest > 0:
        raise ValueError("the record holds no sine or no error")
    return float(10 * np.log10(signal / rest))


def record_of_die(levels, p, seed=1, sample_rate=SAMPLE_RATE, record=RECORD, cycles=CYCLES):
    """The codes of the coherent sine near 49 MHz on a die with transition levels T1..T15, with
    the T/H's tracking, kT/C, comparator noise, memory and metastability of parameters p."""
    centre, amplitude, phases = sine_input(record, cycles)
    frequency = cycles / record * sample_rate
    vh = track_hold.tracked_sine(centre, amplitude, frequency, phases, p.track_levels,
                                 p.track_tau)
    # the controller registers the votes 3.75 ns after LAT's rise, and the vote and the Gray
    # encoder take up to 1.25 ns of that at slow: the latches get 2.5 ns
    capture_time = 0.25 / sample_rate
    return codes_of(vh, levels, p, np.random.default_rng(seed), capture_time)


def sndr_of_die(levels, p, seed=1, sample_rate=SAMPLE_RATE, record=RECORD, cycles=CYCLES):
    """SNDR of record_of_die's codes."""
    return sndr_db(record_of_die(levels, p, seed, sample_rate, record, cycles), cycles)
