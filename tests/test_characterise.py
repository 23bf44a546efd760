import numpy as np
import pytest

from chrono import characterise
from chrono.waves import WaveError

VDD = 1.8


def ring_wave(period_list, t_en=10e-9, first=0.4e-9, step=2e-12):
    rises = t_en + first + np.concatenate([[0], np.cumsum(period_list)])
    time = np.arange(0, rises[-1] + 2e-9, step)
    phase = np.interp(time, rises, np.arange(len(rises)), left=-1, right=len(rises))
    n0 = np.where(time < rises[0], 0.0, VDD / 2 + VDD / 2 * np.sin(2 * np.pi * phase))
    en = np.clip((time - t_en) / 100e-12 + 0.5, 0, 1) * VDD
    return time, n0, np.full_like(time, VDD / 2), en


def test_trajectory_of_a_known_ring():
    period_list = 2.5e-9 * (1 + 0.01 * np.exp(-np.arange(100) / 5))
    first, measured, settled = characterise.trajectory(*ring_wave(period_list), VDD)
    assert first == pytest.approx(0.4e-9, abs=1e-13)
    assert np.allclose(measured, period_list[:80], atol=2e-14)
    assert settled == pytest.approx(np.mean(period_list[40:80]), rel=1e-5)


def test_short_trajectory_fails():
    with pytest.raises(WaveError, match="need 81"):
        characterise.trajectory(*ring_wave(np.full(50, 2.5e-9)), VDD)


def spectrum(density):
    frequency = np.geomspace(1e2, 1e12, 201)
    return frequency, density(frequency)


def test_white_noise_band():
    frequency, density = spectrum(lambda f: np.full_like(f, 3e-9))
    assert characterise.band_rms(frequency, density, 1e6, 1e10) == pytest.approx(3e-9 * np.sqrt(1e10 - 1e6), rel=1e-3)


def test_flicker_noise_band_grows_with_log_span():
    frequency, density = spectrum(lambda f: 1e-6 / np.sqrt(f))
    expected = 1e-6 * np.sqrt(np.log(1e3))
    assert characterise.band_rms(frequency, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-3)


def test_band_outside_the_spectrum_fails():
    frequency, density = spectrum(lambda f: np.full_like(f, 1e-9))
    with pytest.raises(WaveError, match="outside"):
        characterise.band_rms(frequency, density, 1e1, 1e6)


def test_edge_jitter_and_walk():
    stage = spectrum(lambda f: np.full_like(f, 1e-8))
    slew = 5e9
    edge = characterise.edge_jitter(stage, slew)
    assert edge == pytest.approx(1e-8 * np.sqrt(1e11 - 1e6) / slew, rel=1e-3)
    assert characterise.walk_per_period(stage, slew) == pytest.approx(np.sqrt(8) * edge)
    assert characterise.edge_jitter(stage, 2 * slew) == pytest.approx(edge / 2)


@pytest.mark.parametrize("scale", [(1, 3), (3, 1)])
def test_period_error_adds_both_halves(scale):
    n_current = spectrum(lambda f: scale[0] * 1e-9 / np.sqrt(f))
    p_current = spectrum(lambda f: scale[1] * 1e-9 / np.sqrt(f))
    relative = 1e-9 * np.sqrt(np.log(1e3)) / 50e-6
    error = characterise.period_error(n_current, p_current, 50e-6, 50e-6, 2.5e-9)
    assert error == pytest.approx(2.5e-9 * relative * 4 / 2, rel=1e-3)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 1e-9\n1e4 nan\n")
    with pytest.raises(WaveError):
        characterise.load_spectrum(path)
    with pytest.raises(WaveError):
        characterise.load_spectrum(tmp_path / "missing.txt")


def test_resistor_noise_sums_whole_shares(tmp_path):
    path = tmp_path / "shares.txt"
    path.write_text("onoise_total = 1.1e-04\n"
                    "onoise_total_r.xbias.xrdn1.x0.rbody = 3.0e-06\n"
                    "onoise_total_r.xbias.xrdn1.x0.rbody_thermal = 3.0e-06\n"
                    "onoise_total_r.xbias.xrdn1.x0.rbody_1overf = 0.0e+00\n"
                    "onoise_total_r.xbias.xrsup1.x0.rbody = 4.0e-06\n"
                    "onoise_total.m.xbias.xmn0.msky130_fd_pr__nfet_01v8 = 1.0e-04\n")
    assert characterise.resistor_noise(path) == pytest.approx(5.0e-06)


def test_silent_resistors_fail(tmp_path):
    path = tmp_path / "shares.txt"
    path.write_text("onoise_total = 1.1e-04\nonoise_total.m.xbias.xmn0.msky130_fd_pr__nfet_01v8 = 1.0e-04\n")
    with pytest.raises(WaveError, match="no resistor"):
        characterise.resistor_noise(path)
    path.write_text("onoise_total_r.xbias.xrdn1.x0.rbody = 0.0e+00\n")
    with pytest.raises(WaveError, match="make no noise"):
        characterise.resistor_noise(path)
