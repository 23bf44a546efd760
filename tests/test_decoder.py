import math
import subprocess
import sys
from pathlib import Path

import pytest

from chrono import lfsr
from chrono.decoder import FrameError, decode, fine_phase
from chrono.logic_model import frame_bits

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 2.5e-9
BIN = PERIOD / 8
EN_FALL = 1.3e-6


def stop_at(period_index, phase, fraction=0.5):
    return (period_index + (phase + fraction) / 8) * PERIOD


def test_lfsr_is_maximal():
    assert len(set(lfsr.STATES)) == 511
    assert lfsr.advance(lfsr.STATES[-1]) == lfsr.SEED


@pytest.mark.parametrize("phase", range(8))
@pytest.mark.parametrize("period_index", [0, 1, 7, 255, 508])
def test_every_phase(period_index, phase):
    result = decode(frame_bits(stop_at(period_index, phase), PERIOD, EN_FALL))
    assert (result.period, result.phase, result.bubble) == (period_index, phase, False)
    assert result.code == 8 * period_index + phase
    assert result.hit and not result.before_range


# APERTURE WINDOW
# The count serves phases 3 to 6 and W the rest, so S0 and S4 may sample
# anywhere from 1 bin before to 3 bins after their clock edges.
INSIDE = [-0.9 * BIN, 0.0, 1.0 * BIN, 2.9 * BIN]


@pytest.mark.parametrize("aperture0", INSIDE)
@pytest.mark.parametrize("aperture4", INSIDE)
@pytest.mark.parametrize("side", [-0.3, 0.3])
@pytest.mark.parametrize("boundary", [4, 5, 100])
def test_coarse_boundary_with_apertures(boundary, side, aperture0, aperture4):
    t_stop = boundary * PERIOD + side * BIN
    expected = boundary * 8 + (0 if side > 0 else -1)
    result = decode(frame_bits(t_stop, PERIOD, EN_FALL, aperture0, aperture4))
    assert result.code == expected


@pytest.mark.parametrize("aperture", INSIDE)
@pytest.mark.parametrize("phase", range(8))
@pytest.mark.parametrize("fraction", [0.05, 0.95])
def test_every_phase_with_apertures(phase, fraction, aperture):
    t_stop = stop_at(30, phase, fraction)
    assert decode(frame_bits(t_stop, PERIOD, EN_FALL, aperture, aperture)).code == 8 * 30 + phase


@pytest.mark.parametrize("aperture0, aperture4, phase, fraction", [
    (3.2 * BIN, 0.0, 3, 0.05), (-1.2 * BIN, 0.0, 6, 0.95),
    (0.0, 3.2 * BIN, 7, 0.05), (0.0, -1.2 * BIN, 2, 0.95)])
def test_aperture_outside_window_fails(aperture0, aperture4, phase, fraction):
    t_stop = stop_at(30, phase, fraction)
    result = decode(frame_bits(t_stop, PERIOD, EN_FALL, aperture0, aperture4))
    assert result.code != 8 * 30 + phase


@pytest.mark.parametrize("aperture4", [-0.9 * BIN, 2.9 * BIN])
@pytest.mark.parametrize("side", [-0.3, 0.3])
def test_half_period_boundary(side, aperture4):
    t_stop = 20.5 * PERIOD + side * BIN
    expected = 20 * 8 + (4 if side > 0 else 3)
    assert decode(frame_bits(t_stop, PERIOD, EN_FALL, 0.0, aperture4)).code == expected


def test_overflow_wrap():
    en_fall = 700 * PERIOD
    for period_index in (509, 510, 600):
        result = decode(frame_bits(stop_at(period_index, 6), PERIOD, en_fall))
        assert result.overflow == (period_index >= 509)
        assert result.code == 8 * period_index + 6


def test_stop_before_range():
    for t_stop in (-50e-9, -0.2 * BIN):
        result = decode(frame_bits(t_stop, PERIOD, EN_FALL))
        assert result.hit and result.before_range
        assert (result.period, result.phase) == (-1, 7)


def test_stop_in_last_period_has_no_hit():
    result = decode(frame_bits(EN_FALL - 0.6 * PERIOD, PERIOD, EN_FALL))
    assert not result.hit and result.code is None
    assert decode(frame_bits(EN_FALL - 2.5 * PERIOD, PERIOD, EN_FALL)).hit


def test_stop_high_at_en_has_no_hit():
    en_rise = -0.4e-9
    for t_stop in (-20e-9, en_rise):
        result = decode(frame_bits(t_stop, PERIOD, EN_FALL, en_rise=en_rise))
        assert not result.hit and result.code is None
    assert decode(frame_bits(en_rise + 10e-12, PERIOD, EN_FALL, en_rise=en_rise)).before_range


# EN falling at every sixteenth of a period, a runt CLK0 edge among them:
# a stop in the last periods of the gate reads as no hit or as its own code.
@pytest.mark.parametrize("cut", [0.002] + [step / 16 for step in range(1, 16)])
def test_en_cut_never_gives_a_wrong_code(cut):
    en_fall = (400 + cut) * PERIOD
    hits = 0
    for quarter in range(4 * 8 * 3):
        t_stop = en_fall - 3 * PERIOD + (quarter + 0.5) * BIN / 4
        result = decode(frame_bits(t_stop, PERIOD, en_fall))
        assert result.code in (None, math.floor(t_stop / BIN))
        hits += result.hit
    assert 0 < hits < 4 * 8 * 3


def test_bubble_takes_phase_between_neighbours():
    # N0 late and N1 early around the N0 rise reads 0,0,0,1 (N0..N3)
    assert fine_phase((0, 0, 0, 1)) == (0, True)
    assert fine_phase((1, 0, 0, 0)) == (2, True)
    patterns = [tuple((number >> bit) & 1 for bit in range(4)) for number in range(16)]
    results = [fine_phase(pattern) for pattern in patterns]
    assert sorted(phase for phase, bubble in results if bubble) == list(range(8))
    assert sorted(phase for phase, bubble in results if not bubble) == list(range(8))


def test_rejects_truncated_frame():
    bits = frame_bits(stop_at(3, 2), PERIOD, EN_FALL)
    with pytest.raises(FrameError, match="17 bits"):
        decode(bits[:-1])
    with pytest.raises(FrameError, match="19 bits"):
        decode(bits + [0])


def test_rejects_marker_parity_and_stuck_high():
    bits = frame_bits(stop_at(3, 2), PERIOD, EN_FALL)
    no_marker = [0] + bits[1:]
    no_marker[-1] ^= 1
    with pytest.raises(FrameError, match="marker"):
        decode(no_marker)
    flipped = bits.copy()
    flipped[9] ^= 1
    with pytest.raises(FrameError, match="parity"):
        decode(flipped)
    with pytest.raises(FrameError, match="parity"):
        decode([1] * 18)
    with pytest.raises(FrameError):
        decode("1101x0000100001101")


def test_swapped_phase_order_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "tests").mkdir(parents=True)
    subprocess.run(["cp", "-r", str(ROOT / "chrono"), str(copy / "chrono")], check=True)
    subprocess.run(["cp", str(Path(__file__)), str(copy / "tests")], check=True)
    patch = ROOT / "tests" / "faults" / "swap_phase_order.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          "tests/test_decoder.py", "-k", "every_phase"],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout[-2000:]
    assert "failed" in run.stdout
