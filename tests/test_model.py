"""Run from the repository's top folder: python3 -m pytest tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model  # noqa: E402
from model import comparator, converter, ladder, track_hold  # noqa: E402

LSB = 0.025
IDEAL_LEVELS = LSB * np.arange(1, 16)


def ideal(**changes):
    """An ideal converter at trim code 16: TOP at 0.4 V, no offset, noise or memory."""
    values = dict(segment_ohm=82.0, gradient=0.0, unit_current=LSB / (82.0 * (87 + 16)),
                  trim_code=16, hold=(0.0, 1.0, 0.0), ktc_noise=0.0, track_levels=(0.0, 0.4),
                  track_tau=(0.0, 0.0), offset=(0.0, 0.0, 0.0), memory=(0.0, 0.0, 0.0),
                  comparator_noise=0.0, regeneration_tau=50e-12, decision_time=0.4e-9,
                  decision_overdrive=1e-3)
    values.update(changes)
    return model.Parameters(**values)


def sndr(levels=IDEAL_LEVELS, **changes):
    return model.sndr_of_die(levels, ideal(**changes))


# the ideal converter
def test_ideal_quantizer_sndr():
    assert sndr() == pytest.approx(6.02 * 4 + 1.76, abs=0.05)
    assert model.transition_levels(ideal()) == pytest.approx(IDEAL_LEVELS, abs=1e-12)


def test_sndr_db_known_harmonic():
    # a sine with a second harmonic 40 dB down reads 40 dB; 20 dB down reads 20 dB
    _, _, phases = model.sine_input()
    for level, want in ((0.01, 40.0), (0.1, 20.0)):
        record = np.sin(phases) + level * np.sin(2 * phases)
        assert model.sndr_db(record) == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("bad", [np.zeros(4096), np.full(4096, np.nan), np.ones(4)])
def test_sndr_db_bad_records(bad):
    with pytest.raises(ValueError):
        model.sndr_db(bad)


def test_sine_input_must_be_coherent():
    for cycles in (2048, 2010, 0, 3000):
        with pytest.raises(ValueError):
            model.sine_input(cycles=cycles)
    centre, amplitude, phases = model.sine_input()
    assert centre == 0.2 and amplitude == pytest.approx(0.2 * 10 ** (-0.1 / 20))
    assert converter.CYCLES / converter.RECORD * converter.SAMPLE_RATE == pytest.approx(49.1e6,
                                                                                          rel=1e-3)


def test_encoder_corrects_bubbles():
    rows = [[1] * 5 + [0] * 10,                          # clean: 5
            [1] * 5 + [0, 0, 1] + [0] * 7,               # a lone 1 two above the top: 5
            [1, 1, 0, 1, 1, 1] + [0] * 9,                # a lone 0 below the top: 6
            [1] * 15, [0] * 15]
    assert converter.thermometer_to_code(np.array(rows, dtype=bool)).tolist() == [5, 5, 6, 15, 0]
    with pytest.raises(ValueError):
        converter.thermometer_to_code(np.zeros((2, 14), dtype=bool))


# the ladder and the trim DAC
def test_taps_known_answers():
    # g = 0.01: T8 = 0.025 (8 - 0.32); the top segment is 7.5 % above the mean, the bottom below
    taps = ladder.taps(82.0, 0.01, LSB / 82.0)
    assert taps[7] == pytest.approx(0.025 * 7.68)
    assert taps[0] == pytest.approx(0.025 * (1 - 0.075))
    assert taps[14] == pytest.approx(0.025 * (16 - 1 - 0.075))
    doubled = ladder.taps(82.0, 0.02, LSB / 82.0)
    assert doubled - IDEAL_LEVELS == pytest.approx(2 * (taps - IDEAL_LEVELS))
    assert ladder.taps(82.0, -0.01, LSB / 82.0) - IDEAL_LEVELS == pytest.approx(
        IDEAL_LEVELS - taps)


def test_ladder_fit_recovers_both_terms():
    for gradient in (0.004, -0.004):
        current = 3e-4
        taps = ladder.taps(80.0, gradient, current)
        top = 16 * 80.0 * current
        assert ladder.fit(taps, top, current) == pytest.approx((80.0, gradient), rel=1e-9)


@pytest.mark.parametrize("taps, current", [
    (list(IDEAL_LEVELS[:14]), 1e-3),                       # a tap missing
    (list(IDEAL_LEVELS[:14]) + [float("nan")], 1e-3),       # garbled
    (list(IDEAL_LEVELS[::-1]), 1e-3),                      # out of order
    (list(IDEAL_LEVELS), 0.0),                             # no current
])
def test_ladder_fit_bad_input(taps, current):
    with pytest.raises(ValueError):
        ladder.fit(taps, 0.4, current)


def test_dac_current_and_trim_code():
    assert ladder.dac_current(1e-6, 16) == pytest.approx(103e-6)
    assert ladder.dac_current(1e-6, 0) == pytest.approx(87e-6)
    p = ideal()
    t17 = model.transition_levels(p, 17)
    assert t17 / IDEAL_LEVELS == pytest.approx(np.full(15, 104 / 103))


# offsets and the track-and-hold's static transfer
def test_offset_and_hold_move_levels():
    assert model.transition_levels(ideal(offset=(0.002, 0, 0))) == pytest.approx(
        IDEAL_LEVELS + 0.002)
    assert model.transition_levels(ideal(offset=(0, 0.01, 0))) == pytest.approx(
        IDEAL_LEVELS * 1.01)
    # VH sits 5 mV above VIN, so each level is met 5 mV lower on VIN
    assert model.transition_levels(ideal(hold=(0.005, 1, 0))) == pytest.approx(
        IDEAL_LEVELS - 0.005)
    assert model.transition_levels(ideal(hold=(0, 1.02, 0))) == pytest.approx(IDEAL_LEVELS / 1.02)
    curved = model.transition_levels(ideal(hold=(0.001, 1.01, -0.02)))
    assert track_hold.held(curved, (0.001, 1.01, -0.02)) == pytest.approx(IDEAL_LEVELS, abs=1e-12)


def test_through_three():
    a = model.through_three([(0.0, 1.0), (1.0, 3.0), (2.0, 9.0)])
    assert a == pytest.approx((1.0, 0.0, 2.0))
    for bad in ([(0, 1), (1, 2)], [(0, 1), (0, 2), (1, 3)], [(0, 1), (1, "x"), (2, 3)]):
        with pytest.raises(ValueError):
            model.through_three(bad)


# tracking
def test_tracking_constant_pole_matches_closed_form():
    tau = 0.5e-9
    centre, amplitude, phases = model.sine_input()
    f = 49.1e6
    got = track_hold.tracked_sine(centre, amplitude, f, phases, (0.0, 0.4), (tau, tau))
    w = 2 * math.pi * f
    want = centre + amplitude / math.hypot(1, w * tau) * np.sin(phases - math.atan(w * tau))
    assert got == pytest.approx(want, abs=1e-6)


def test_tracking_distortion_known_answer():
    # tau = tau0 + k (VH - centre) puts a second harmonic of k a^2 w / 2 on the held samples
    centre, amplitude, phases = model.sine_input()
    f = converter.CYCLES / converter.RECORD * converter.SAMPLE_RATE
    w = 2 * math.pi * f
    harmonic = (2 * converter.CYCLES) % converter.RECORD
    harmonic = min(harmonic, converter.RECORD - harmonic)
    for slope in (0.25e-9, 0.5e-9):
        tau = (0.2e-9 - slope * 0.2, 0.2e-9 + slope * 0.2)
        vh = track_hold.tracked_sine(centre, amplitude, f, phases, (0.0, 0.4), tau)
        spectrum = np.abs(np.fft.rfft(vh)) * 2 / converter.RECORD
        assert spectrum[harmonic] == pytest.approx(slope * amplitude ** 2 * w / 2, rel=0.05)


def test_tracking_slow_pole_refused():
    with pytest.raises(ValueError):
        track_hold.tracked_sine(0.2, 0.2, 49e6, np.zeros(4), (0, 0.4), (2e-9, 2e-9))


# noise, memory, metastability: each term at twice its size costs what it should
@pytest.mark.parametrize("term", ["comparator_noise", "ktc_noise"])
def test_noise_known_answer(term):
    # a DC input one sigma above T8 reads 8 with probability 0.841, half a sigma above 0.691
    for sigma, share in ((0.002, 0.8413), (0.004, 0.6915)):
        vh = np.full(20000, IDEAL_LEVELS[7] + 0.002)
        codes = model.codes_of(vh, IDEAL_LEVELS, ideal(**{term: sigma}),
                               np.random.default_rng(3), 2.5e-9)
        assert set(codes.tolist()) <= {7, 8}
        assert np.mean(codes == 8) == pytest.approx(share, abs=0.01)
    assert sndr(**{term: 0.005}) < sndr() - 1.0
    assert sndr(**{term: 0.010}) < sndr(**{term: 0.005}) - 2.0


def test_noise_common_or_each_slice():
    # T8 and T9 together: kT/C moves both slices at once, comparator noise each on its own
    levels = IDEAL_LEVELS.copy()
    levels[8] = levels[7]
    vh = np.full(4000, levels[7])
    common = model.codes_of(vh, levels, ideal(ktc_noise=0.002), np.random.default_rng(3), 2.5e-9)
    apart = model.codes_of(vh, levels, ideal(comparator_noise=0.002), np.random.default_rng(3),
                           2.5e-9)
    assert set(common.tolist()) == {7, 9}
    assert np.mean(apart == 8) == pytest.approx(0.5, abs=0.05)


def test_memory_known_answer_and_sign():
    # after a high decision the level moves up by memory / 2
    p = ideal(memory=(0.004, 0, 0))
    vh = np.array([0.31, 0.0265, 0.31, 0.0235, 0.0, 0.0235, 0.0, 0.0265])
    codes = model.codes_of(vh, IDEAL_LEVELS, p, np.random.default_rng(1), 2.5e-9)
    assert codes.tolist() == [12, 0, 12, 0, 0, 1, 0, 1]
    swapped = model.codes_of(vh, IDEAL_LEVELS, ideal(memory=(-0.004, 0, 0)),
                             np.random.default_rng(1), 2.5e-9)
    assert swapped.tolist() == [12, 1, 12, 1, 0, 0, 0, 0]
    # at 49 MHz the samples nearly alternate, so the memory costs SNDR, more when doubled
    assert sndr() - sndr(memory=(0.010, 0, 0)) > 0.5
    assert sndr(memory=(0.010, 0, 0)) - sndr(memory=(0.020, 0, 0)) > 1.0


def test_metastable_window_known_answer():
    window = comparator.metastable_window(100e-12, 0.5e-9, 1e-3, 2.5e-9)
    assert window == pytest.approx(1e-3 * math.exp(-20))
    assert comparator.metastable_window(200e-12, 0.5e-9, 1e-3, 2.5e-9) == pytest.approx(
        1e-3 * math.exp(-10))


def test_metastability_costs_sndr():
    # tau chosen so that the undecided band is 4 mV, then 8 mV
    def tau_for(window):
        return 2.1e-9 / math.log(1.0 / window)
    base = sndr()
    four = sndr(regeneration_tau=tau_for(0.004), decision_time=0.4e-9, decision_overdrive=1.0)
    eight = sndr(regeneration_tau=tau_for(0.008), decision_time=0.4e-9, decision_overdrive=1.0)
    assert base - four > 0.3 and four - eight > 0.3
    # the real latch's band is far below a microvolt and costs nothing
    assert sndr(regeneration_tau=90e-12) == pytest.approx(base, abs=1e-9)


def test_level_errors_cost_sndr():
    pattern = np.where(np.arange(15) % 2 == 0, 1.0, -1.0)
    small = sndr(IDEAL_LEVELS + 0.003 * pattern)
    large = sndr(IDEAL_LEVELS + 0.006 * pattern)
    assert sndr() - small > 0.2 and small - large > 0.5


def test_codes_of_bad_levels():
    with pytest.raises(ValueError):
        model.codes_of(np.zeros(4), IDEAL_LEVELS[:14], ideal(), np.random.default_rng(1), 2.5e-9)
    with pytest.raises(ValueError):
        model.codes_of(np.array([np.nan]), IDEAL_LEVELS, ideal(), np.random.default_rng(1),
                       2.5e-9)


def test_seed_fixes_the_record():
    assert sndr(comparator_noise=0.005) == sndr(comparator_noise=0.005)


# agreement
def test_agreement_lsb():
    assert model.agreement_lsb(IDEAL_LEVELS + 0.005, IDEAL_LEVELS) == pytest.approx(0.2)
    shifted = IDEAL_LEVELS.copy()
    shifted[3] += 0.015 * math.sqrt(15)
    assert model.agreement_lsb(shifted, IDEAL_LEVELS) == pytest.approx(0.6)
    assert model.agreement_lsb(IDEAL_LEVELS, shifted) == pytest.approx(0.6)
    for bad in (IDEAL_LEVELS[:14], np.append(IDEAL_LEVELS[:14], np.nan)):
        with pytest.raises(ValueError):
            model.agreement_lsb(bad, IDEAL_LEVELS)
        with pytest.raises(ValueError):
            model.agreement_lsb(IDEAL_LEVELS, bad)


# parameters
def test_missing_or_unknown_parameter_fails():
    values = {name: getattr(ideal(), name) for name in ideal().__dataclass_fields__}
    model.Parameters.from_mapping(values)
    for name in values:
        with pytest.raises(ValueError, match=name):
            model.Parameters.from_mapping({k: v for k, v in values.items() if k != name})
    with pytest.raises(ValueError, match="unknown"):
        model.Parameters.from_mapping(dict(values, comparator_offset=0.0))


@pytest.mark.parametrize("change", [
    dict(segment_ohm=float("nan")), dict(segment_ohm="82"), dict(segment_ohm=-82.0),
    dict(gradient=0.2), dict(unit_current=0.0), dict(trim_code=32), dict(trim_code=True),
    dict(trim_code=16.0), dict(hold=(0.0, 1.0)), dict(hold=(0.0, 0.1, 0.0)),
    dict(ktc_noise=-1e-6), dict(comparator_noise=float("inf")),
    dict(track_levels=(0.4, 0.0)), dict(track_tau=(1e-10,)), dict(track_tau=(-1e-10, 1e-10)),
    dict(offset="0 0 0"), dict(memory=(0.0, 0.0, None)), dict(regeneration_tau=0.0),
    dict(decision_time=-1e-10), dict(decision_overdrive=0.0),
])
def test_garbled_parameter_fails(change):
    with pytest.raises(ValueError):
        ideal(**change)
