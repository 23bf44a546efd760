import importlib.util
from pathlib import Path

import numpy as np
import pytest

from chrono.decoder import FrameError
from chrono.logic_model import frame_bits
from chrono.waves import WaveError

VDD = 1.8
T_EN, T_EN_FALL = 310e-9, 360e-9
T_LOAD = T_EN_FALL + 20e-9
PERIOD = 2.5e-9
PHASE_0 = (1, 1, 0, 1)       # N0..N3 just after N0's first rise


@pytest.fixture
def post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    path = Path(__file__).resolve().parents[1] / "benches" / "post.py"
    spec = importlib.util.spec_from_file_location("post_under_test", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def step(time, edges):
    """Level of a signal with 100 ps edges, toggling at each time in edges and starting low."""
    points, levels = [0.0], [0.0]
    level = 0.0
    for edge in edges:
        points += [edge, edge + 100e-12]
        levels += [level, VDD - level]
        level = VDD - level
    return np.interp(time, points, levels)


def gate_waves(bits, t_stop=T_EN - 20e-9, step_size=20e-12):
    time = np.arange(0, T_LOAD + 200e-9, step_size)
    en = step(time, [T_EN, T_EN_FALL])
    stop = step(time, [t_stop])
    sdo = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = T_LOAD + index * 10e-9 + 0.3e-9
        sdo[(time >= start) & (time < start + 10e-9)] = VDD * bit
    return time, en, stop, sdo


def early_frame(early):
    # times from the first CLK0 edge, which follows EN's rise by 0.4 ns
    return frame_bits(-20e-9, PERIOD, T_EN_FALL - T_EN, levels=PHASE_0,
                      en_rise=-0.4e-9 if early else None)


def test_early_stop_reads_as_no_hit(post):
    figures = post.early_stop(*gate_waves(early_frame(True)))
    assert figures["hit"] == 0 and "code" not in figures
    assert (figures["count"], figures["w"], figures["phase"], figures["overflow"]) == (1, 1, 0, 0)
    assert figures["stop_lead_ns"] == pytest.approx(20.0, abs=0.05)


def test_early_stop_without_the_flag_is_code_0(post):
    figures = post.early_stop(*gate_waves(early_frame(False)))
    assert figures["hit"] == 1 and figures["code"] == 0


def test_stop_after_en_fails(post):
    with pytest.raises(WaveError, match="not high"):
        post.early_stop(*gate_waves(early_frame(True), t_stop=T_EN + 5e-9))


def test_corrupt_frame_fails(post):
    bits = early_frame(True)
    bits[5] ^= 1
    with pytest.raises(FrameError):
        post.early_stop(*gate_waves(bits))


def test_missing_and_garbled_waves_fail(post, tmp_path):
    with pytest.raises(FileNotFoundError):
        post.early()
    (tmp_path / "early_waves.txt").write_text("time v(en) v(xchan.stop) v(sdo)\n0 0 0\n")
    with pytest.raises(WaveError):
        post.early()


def test_early_from_wrdata(post, tmp_path):
    time, en, stop, sdo = gate_waves(early_frame(True))
    np.savetxt(tmp_path / "early_waves.txt", np.column_stack([time, en, stop, sdo]),
               header="time v(en) v(xchan.stop) v(sdo)", comments="")
    assert post.early()["hit"] == 0
