import numpy as np
import pytest

from chrono.waves import (WaveError, conversion_errors, crossings, load_wrdata, periods,
                          sample_bits, settled_period, worst_period_error)


def square(duty, period=2.5e-9, cycles=20, step=1e-12, vdd=1.8, edge=50e-12):
    time = np.arange(0, cycles * period, step)
    phase = (time % period) / period
    ramp_up = np.clip(phase * period / edge, 0, 1)
    ramp_down = np.clip((phase - duty) * period / edge, 0, 1)
    return time, vdd * (ramp_up - ramp_down)


def test_sine_crossings_and_period():
    time = np.linspace(0, 100e-9, 200001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * (time - 0.3e-9) / 2.5e-9)
    rises = crossings(time, value, 0.9, "rise")
    assert rises[0] == pytest.approx(0.3e-9, abs=1e-13)
    assert np.allclose(periods(rises), 2.5e-9, atol=1e-13)
    falls = crossings(time, value, 0.9, "fall")
    assert falls[0] == pytest.approx(1.55e-9, abs=1e-13)


def test_rise_and_fall_are_not_swapped():
    time, value = square(0.3)
    rises = crossings(time, value, 0.9, "rise")
    falls = crossings(time, value, 0.9, "fall")
    assert falls[0] - rises[0] == pytest.approx(0.3 * 2.5e-9, abs=2e-12)
    with pytest.raises(ValueError):
        crossings(time, value, 0.9, "both")


def test_settled_period_uses_periods_256_to_511():
    period_list = np.full(520, 2.5e-9)
    period_list[:255] = 2.6e-9
    period_list[511:] = 9.9e-9
    assert settled_period(period_list) == pytest.approx(2.5e-9)
    with pytest.raises(WaveError):
        settled_period(period_list[:400])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_period_error_in_both_orders(order):
    period_list = np.full(520, 2.5e-9)
    early, late = (1, 300) if order == 1 else (300, 1)
    period_list[early] = 2.5e-9 * 1.004
    period_list[late] = 2.5e-9 * (1 - 0.012)
    period_list[0] = 2.5e-9 * 1.5          # the first period is not judged
    worst, k = worst_period_error(period_list, 2.5e-9)
    assert worst == pytest.approx(1.2)
    assert k == late + 1


def test_sample_bits_and_undecided_level():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 1.8, 1.8, 0, 0.0])
    assert sample_bits(time, value, [0.0, 1.5, 3.5], 1.8) == [0, 1, 0]
    with pytest.raises(WaveError, match="undecided"):
        sample_bits(time, value, [0.5], 1.8)


def test_load_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(n0) v(vbn)\n0 0 0.5\n1e-9 1.8 0.5\n")
    columns = load_wrdata(good)
    assert columns["v(n0)"].tolist() == [0, 1.8]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(n0)\n0 0\n1e-9 nan? \n")
    with pytest.raises(WaveError):
        load_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(n0)\n0 0\n1e-9\n")
    with pytest.raises(WaveError):
        load_wrdata(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveError):
        load_wrdata(empty)
    with pytest.raises(OSError):
        load_wrdata(tmp_path / "missing.txt")


def test_conversion_errors():
    lsb = 312.5e-12
    times = [(code + 0.5) * lsb for code in (10, 23, 31)]
    errors = conversion_errors([11, 24, 32], times, lsb)
    assert np.allclose(errors, 0)
    errors = conversion_errors([10, 25, 31], times, lsb)
    assert errors.max() == pytest.approx(4 / 3)
    with pytest.raises(WaveError):
        conversion_errors([10, None, 31], times, lsb)
    with pytest.raises(WaveError):
        conversion_errors([10], times, lsb)
