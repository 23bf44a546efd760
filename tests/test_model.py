import dataclasses
import math

import numpy as np
import pytest

from chrono import decoder, model
from chrono.model import Channel, ChannelError

PERIOD = 2.6e-9
EQUAL = tuple((index - 0.5) / 8 for index in range(8))
PER_CODE = 400


def channel(**changes):
    values = dict(first_rise=0.45e-9, periods=(), settled=PERIOD, flips=EQUAL, aperture0=0.05,
                  aperture4=0.55, window=0.0, jitter_walk=0.0, jitter_period=0.0)
    values.update(changes)
    return Channel(**values)


def flips_of(widths):
    """Flips from bin widths in units of T/8, the first half a bin before the N0 rise."""
    return tuple(-0.5 / 8 + np.concatenate([[0.0], np.cumsum(widths)[:-1]]) / 8)


def wide_bin(phase, factor=1.5):
    widths = np.full(8, (8 - factor) / 7)
    widths[phase] = factor
    return flips_of(widths)


def middle_of(ring, code):
    transitions = model.flip_times(ring, 600).ravel()
    return (transitions[code] + transitions[code + 1]) / 2


# DENSITY WITH KNOWN ANSWERS
def test_equal_bins():
    result = model.code_density(channel(), per_code=PER_CODE)
    assert result.dnl_lsb < 0.01 and result.inl_lsb < 0.01
    assert result.gross_errors == 0
    assert result.histogram.mean() == pytest.approx(PER_CODE, abs=0.01)
    assert result.outside == pytest.approx(2 * 4 * PER_CODE, abs=2)
    assert result.inl[0] == 0 and abs(result.inl[-1]) < 1e-9


@pytest.mark.parametrize("phase", [0, 3, 7])
def test_one_wide_bin_in_every_period(phase):
    result = model.code_density(channel(flips=wide_bin(phase)), per_code=PER_CODE)
    dnl = result.dnl.reshape(511, 8)
    others = np.delete(dnl, phase, axis=1)
    assert np.all(np.abs(dnl[:, phase] - 0.5) < 0.01)
    assert np.all(np.abs(others + 0.5 / 7) < 0.01)
    assert result.dnl_code % 8 == phase

    # INL at code 8 j + m: -m 0.5 / 7 up to the wide bin, 0.5 more after it
    step = np.arange(8)
    expected = -(step - (step > phase)) * 0.5 / 7 + 0.5 * (step > phase)
    assert np.all(np.abs(result.inl[:-1].reshape(511, 8) - expected) < 0.01)
    assert result.gross_errors == 0


# Periods P_k = P (1 + d k), equal bins, F0 = flips[0]. The transition into
# period j lies at T_8j = r_0 + P (j + d j (j + 1) / 2) + F0 P (1 + d (j + 1)),
# so LSB = (T_4088 - T_0) / 4088 = P / 8 (1 + d (256 + F0)) and
# INL_8j = (T_8j - T_0) / LSB - 8 j = -4 d j (511 - j) / (1 + d (256 + F0)),
# -2.61 LSB at mid-range for d = 1e-5.
def drift_channel(drift):
    return channel(periods=PERIOD * (1 + drift * np.arange(1, 521)))


def hand_inl(drift, period_index):
    return -4 * drift * period_index * (511 - period_index) / (1 + drift * (256 + EQUAL[0]))


@pytest.mark.parametrize("drift", [1e-5, -1e-5])
def test_linear_drift_inl(drift):
    result = model.code_density(drift_channel(drift), per_code=PER_CODE)
    period_index = np.arange(512)
    assert np.all(np.abs(result.inl[8 * period_index] - hand_inl(drift, period_index)) < 0.01)
    assert result.inl_lsb == pytest.approx(abs(hand_inl(drift, 256)), abs=0.02)
    assert result.gross_errors == 0


def test_drift_sign_flips_the_inl():
    growing = model.code_density(drift_channel(1e-5), per_code=PER_CODE).inl
    shrinking = model.code_density(drift_channel(-1e-5), per_code=PER_CODE).inl
    assert growing[2048] < -2.5 and shrinking[2048] > 2.5
    assert np.all(np.abs(growing + shrinking) < 0.02)


# A ring that starts 0.1 ns after EN puts the start of code 0 before EN's
# rise, and those stops read EARLY, so no hit.
def test_no_hit_inside_the_range_is_missed():
    ring = channel(first_rise=0.1e-9)
    result = model.code_density(ring, per_code=PER_CODE)
    lost = -result.start / (PERIOD / 8 / PER_CODE)
    assert result.start < 0 and lost > 50
    assert abs(result.missed - lost) <= 1 and result.gross_errors == 0


@pytest.mark.parametrize("first, second", [(2, 5), (3, 4), (0, 7)])
def test_swapped_flips_are_refused(first, second):
    flips = list(wide_bin(2))
    flips[first], flips[second] = flips[second], flips[first]
    with pytest.raises(ChannelError, match="phase order"):
        channel(flips=flips)


def test_bin_widths():
    assert model.bin_widths(channel()) == pytest.approx([PERIOD / 8] * 8, rel=1e-12)
    widths = model.bin_widths(channel(flips=wide_bin(5))) / (PERIOD / 8)
    assert widths[5] == pytest.approx(1.5) and widths[4] == pytest.approx(6.5 / 7)


# SINGLE STOPS
UNEQUAL = flips_of([1.08, 0.93, 1.02, 0.95, 1.1, 0.97, 1.0, 0.95])
STARTUP = PERIOD * (1 + 0.04 * np.exp(-np.arange(1, 21) / 4))


@pytest.mark.parametrize("code", [0, 1, 3, 7, 8, 12, 100, 2047, 4086, 4087])
def test_code_at_the_middle_of_a_code(code):
    ring = channel(flips=UNEQUAL, periods=STARTUP)
    assert model.code_at(ring, middle_of(ring, code)) == code


def test_code_at_a_flip_is_the_later_code():
    ring = channel(flips=UNEQUAL, periods=STARTUP)
    transitions = model.flip_times(ring, 20).ravel()
    assert [model.code_at(ring, transitions[code]) for code in (0, 5, 9, 100)] == [0, 5, 9, 100]


def test_stops_before_the_range():
    ring = channel()
    assert model.code_at(ring, 0.2e-9) == -1
    assert model.code_at(ring, 0.0) is None
    assert model.code_at(ring, -1e-9) is None


@pytest.mark.parametrize("code, overflow", [(8 * 300 + 2, False), (8 * 512 + 3, True), (8 * 515 + 6, True)])
def test_overflow(code, overflow):
    ring = channel(flips=UNEQUAL)
    result = decoder.decode(model.frame_at(ring, middle_of(ring, code)))
    assert (result.hit, result.overflow, result.code) == (True, overflow, code)


# The second pair of apertures lies outside the decoder's window, so a stop
# exactly at a capture instant gives a different code on either side of it.
@pytest.mark.parametrize("aperture0, aperture4", [(0.05, 0.55), (0.45, 0.95)])
def test_vectorised_codes_match_the_logic_model(aperture0, aperture4):
    ring = channel(flips=UNEQUAL, periods=STARTUP, aperture0=aperture0, aperture4=aperture4)
    stops = np.random.default_rng(7).uniform(-1e-9, 515 * PERIOD, 300)
    capture0, capture4, _ = model.gate(ring, 515 * PERIOD)
    stops = np.concatenate([stops, [0.0], model.flip_times(ring, 515).ravel()[::29],
                            capture0[::23], capture4[::23]])
    expected = [model.code_at(ring, stop) for stop in stops]
    expected = [model.NO_HIT if code is None else code for code in expected]
    assert model.stop_codes(ring, stops).tolist() == expected


# JITTER AND UNDECIDED SAMPLERS
def walk_densities():
    ring = channel(flips=wide_bin(3), jitter_walk=20e-12)
    return (model.code_density(channel(flips=wide_bin(3)), per_code=PER_CODE, seed=4),
            model.code_density(ring, per_code=PER_CODE, seed=4),
            model.code_density(ring, per_code=PER_CODE, seed=4),
            model.code_density(ring, per_code=PER_CODE, seed=5))


@pytest.mark.xfail(strict=True, reason="every stop shifts the whole ring by its own draw, and a shift "
                   "leaves the expected count of a uniform grid unchanged, so the wide bin is not smoothed")
def test_walk_jitter_smooths_the_histogram():
    noisy = model.code_density(channel(flips=wide_bin(3), jitter_walk=20e-12), per_code=PER_CODE, seed=4)
    assert noisy.dnl.reshape(511, 8)[400:, 3].mean() < 0.25


# 20 ps a period is 1.4 LSB rms by period 511: the wide bin keeps its mean
# count, the counts lose their exactness and the last codes see gross errors.
def test_walk_jitter_adds_noise_but_keeps_the_counts():
    quiet, noisy, again, other = walk_densities()
    late = noisy.dnl.reshape(511, 8)[400:]
    early = noisy.dnl.reshape(511, 8)[:4]
    assert np.all(np.abs(quiet.dnl.reshape(511, 8)[:, 3] - 0.5) < 0.01)
    assert abs(late[:, 3].mean() - 0.5) < 0.02 and abs(late[:, 0].mean() + 0.5 / 7) < 0.02
    assert late[:, 3].std() > 0.02
    assert np.all(np.abs(early[:, 3] - 0.5) < 0.05)
    assert noisy.histogram.mean() == pytest.approx(quiet.histogram.mean(), rel=1e-3)
    assert quiet.gross_errors == 0 and noisy.gross_errors > 0
    assert np.array_equal(noisy.histogram, again.histogram) and noisy.gross_errors == again.gross_errors
    assert not np.array_equal(noisy.histogram, other.histogram)


def test_period_jitter_changes_the_histogram():
    quiet = model.code_density(channel(), per_code=PER_CODE)
    noisy = model.code_density(channel(jitter_period=1e-12), per_code=PER_CODE)
    assert noisy.dnl_lsb > 0.05
    assert noisy.histogram.mean() == pytest.approx(quiet.histogram.mean(), rel=1e-3)


def test_undecided_window_keeps_the_bins():
    ring = channel(flips=wide_bin(6), window=5e-12)
    result = model.code_density(ring, per_code=PER_CODE, seed=2)
    reference = model.code_density(channel(flips=wide_bin(6)), per_code=PER_CODE, seed=2)
    assert np.all(np.abs(result.dnl - reference.dnl) < 0.05)
    assert not np.array_equal(result.histogram, reference.histogram)
    assert result.gross_errors == 0


# GARBLED PARAMETERS
@pytest.mark.parametrize("changes", [
    dict(flips=EQUAL[:7]), dict(flips=EQUAL + (1.0,)), dict(flips=EQUAL[::-1]),
    dict(flips=EQUAL[:7] + (0.95,)),  # the last bin runs past the next period's first flip
    dict(periods=(PERIOD, 0.0)), dict(periods=(PERIOD, -PERIOD)), dict(settled=0.0),
    dict(first_rise=-0.1e-9), dict(first_rise=float("nan")), dict(window=-1e-12),
    dict(jitter_walk=-1e-12)])
def test_garbled_parameters_are_refused(changes):
    with pytest.raises(ChannelError):
        channel(**changes)


def test_missing_parameter_is_refused():
    values = dataclasses.asdict(channel())
    del values["aperture4"]
    with pytest.raises(TypeError):
        Channel(**values)
    with pytest.raises(TypeError):
        channel(flips=None)


def test_overlapping_periods_are_refused():
    with pytest.raises(ChannelError, match="overlap"):
        model.code_density(channel(periods=(PERIOD, 0.1 * PERIOD)), per_code=10)


def test_agreement_removes_the_mean_and_takes_the_worst():
    assert model.agreement_lsb([10, 31, 32, 61, 83, 126], [11, 32, 33, 62, 84, 127]) == 0.0
    for measured in ([10, 31, 32, 61, 83, 126], [126, 83, 61, 32, 31, 10]):
        predicted = list(measured)
        predicted[2] += 1
        assert model.agreement_lsb(measured, predicted) == pytest.approx(5 / 6)
        assert model.agreement_lsb(predicted, measured) == pytest.approx(5 / 6)
    assert model.agreement_lsb([0, 2], [0, 0]) == pytest.approx(1.0)


def test_agreement_needs_every_code():
    with pytest.raises(model.ChannelError):
        model.agreement_lsb([10, None], [10, 11])
    with pytest.raises(model.ChannelError):
        model.agreement_lsb([10, 11], [10])


def test_code_edges_and_places_follow_the_flips():
    ring = channel(flips=wide_bin(3))
    start, end = model.code_edges(ring, 0)
    assert start == pytest.approx(ring.first_rise + ring.flips[0] * PERIOD)
    assert end == pytest.approx(ring.first_rise + ring.flips[1] * PERIOD)
    start, end = model.code_edges(ring, 8 * 4 + 3)
    assert end - start == pytest.approx(1.5 * PERIOD / 8, rel=1e-9)
    for position in (0.5, 10.5, 31.6, 32.4, 126.5, 4000.25):
        assert model.code_at(ring, model.place(ring, position)) == math.floor(position)
