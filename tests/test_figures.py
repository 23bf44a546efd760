import numpy as np
import pytest

from chrono.figures import (analysis_seconds, boundary_search, line_deviation, read_frame, rest_errors,
                            ring_figures)
from chrono.waves import WaveError

VDD = 1.8


def ring_wave(period=2.5e-9, count=530, t_en=300e-9, stretch=None, step=10e-12, ramp=50e-12):
    """N0 with linear edges, started by EN; stretch scales chosen periods (counted from 1)."""
    lengths = np.full(count, period)
    for index, factor in (stretch or {}).items():
        lengths[index - 1] *= factor
    starts = t_en + 0.2e-9 + np.concatenate([[0], np.cumsum(lengths)])
    edges = np.sort(np.concatenate([starts[:-1], starts[:-1] + lengths / 2]))
    points = np.concatenate([[0], np.ravel(np.column_stack([edges - ramp / 2, edges + ramp / 2]))])
    levels = np.concatenate([[0], np.tile([0, VDD, VDD, 0], count)])
    time = np.arange(0, starts[-1], step)
    en = np.where(time > t_en, VDD, 0.0)
    return time, np.interp(time, points, levels), en


def test_ring_figures_known_period():
    time, n0, en = ring_wave()
    result = ring_figures(time, n0, en, VDD)
    assert result["period_ns"] == pytest.approx(2.5, abs=2e-4)
    assert result["lsb_ps"] == pytest.approx(312.5, abs=0.05)
    assert result["range_us"] == pytest.approx(1.2775, abs=1e-4)
    assert result["first_edge_ns"] == pytest.approx(0.2, abs=0.02)
    assert result["period_error_pct"] < 0.5


@pytest.mark.parametrize("small_at, large_at", [(5, 200), (200, 5)])
def test_ring_figures_worst_period_in_both_orders(small_at, large_at):
    # the first period is never judged, so its large error must not show
    stretch = {1: 1.5, small_at: 1.006, large_at: 0.985}
    time, n0, en = ring_wave(stretch=stretch)
    result = ring_figures(time, n0, en, VDD)
    assert result["period_error_pct"] == pytest.approx(1.5, abs=0.05)
    assert result["worst_period"] == large_at


@pytest.mark.parametrize("first, second, worst", [(1.02, 0.97, 0.16), (0.97, 1.02, 0.24)])
def test_drift_integral_in_both_orders(first, second, worst):
    # period 10 and period 100 stretched, both before the settled average
    time, n0, en = ring_wave(stretch={1: 1.5, 10: first, 100: second})
    result = ring_figures(time, n0, en, VDD)
    assert result["drift_lsb"] == pytest.approx(worst, abs=0.005)
    assert 10 <= result["drift_period"] < 100


def test_drift_integral_of_a_slow_start():
    # periods 2 to 50 each 0.1% long add 49 x 0.008 LSB
    time, n0, en = ring_wave(stretch={k: 1.001 for k in range(2, 51)})
    result = ring_figures(time, n0, en, VDD)
    assert result["drift_lsb"] == pytest.approx(0.392, abs=0.005)
    assert result["period_error_pct"] == pytest.approx(0.1, abs=0.005)


def test_ring_figures_need_one_en_rise_and_512_periods():
    time, n0, en = ring_wave()
    with pytest.raises(WaveError):
        ring_figures(time, n0, np.zeros_like(en), VDD)
    time, n0, en = ring_wave(count=400)
    with pytest.raises(WaveError):
        ring_figures(time, n0, en, VDD)


def test_ring_figures_short_window():
    # periods 200 on are 1% long, outside a window of periods 33 to 160
    time, n0, en = ring_wave(count=260, stretch={k: 1.01 for k in range(200, 261)})
    result = ring_figures(time, n0, en, VDD, settled_periods=(33, 160))
    assert result["period_ns"] == pytest.approx(2.5, abs=2e-4)
    assert result["range_us"] == pytest.approx(1.2775, abs=1e-4)
    with pytest.raises(WaveError):
        ring_figures(time, n0, en, VDD)
    time, n0, en = ring_wave(count=150)
    with pytest.raises(WaveError):
        ring_figures(time, n0, en, VDD, settled_periods=(33, 160))


def test_ring_figures_short_window_sees_a_long_period():
    time, n0, en = ring_wave(count=170, stretch={1: 1.5, 100: 1.01})
    result = ring_figures(time, n0, en, VDD, settled_periods=(33, 160))
    assert result["period_error_pct"] == pytest.approx(1.0, abs=0.05)
    assert result["worst_period"] == 100


def test_line_deviation_sees_early_step():
    time, n0, en = ring_wave()
    rises = np.array([300.2e-9 + k * 2.5e-9 for k in range(530)])
    line = np.full_like(time, 0.6)
    line[(time > rises[3]) & (time < rises[4])] += 2e-3
    assert line_deviation(time, line, rises) == pytest.approx(2e-3, rel=0.05)
    line[(time > rises[300]) & (time < rises[400])] -= 1e-3
    assert line_deviation(time, line, rises) == pytest.approx(2e-3 + 1e-3 * 100 / 256, rel=0.05)


def test_read_frame_bits_and_garbled_level():
    bits = [1, 1, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1]
    t_load = 400e-9
    time = np.arange(0, 600e-9, 50e-12)
    index = np.clip(((time - t_load) // 10e-9).astype(int), 0, 17)
    sdo = np.where(time >= t_load, np.array(bits)[index] * VDD, 0.0)
    assert read_frame(time, sdo, t_load, VDD) == bits
    sdo[(time > t_load + 30e-9) & (time < t_load + 40e-9)] = VDD / 2
    with pytest.raises(WaveError, match="undecided"):
        read_frame(time, sdo, t_load, VDD)
    with pytest.raises(WaveError, match="ends before"):
        read_frame(time[time < 500e-9], sdo[time < 500e-9], t_load, VDD)


def test_analysis_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.5\nx\nTotal analysis time (seconds) = 12.25\n")
    assert analysis_seconds(log) == 13.75
    log.write_text("no time here\n")
    with pytest.raises(WaveError):
        analysis_seconds(log)


def test_rest_errors():
    time = np.linspace(0, 10e-9, 11)
    rest = [np.full_like(time, level * VDD) for level in (0, 1, 0, 1)]
    assert rest_errors(time, rest, 5e-9, VDD) == 0
    swapped = [rest[1], rest[0], rest[2], rest[3]]
    assert rest_errors(time, swapped, 5e-9, VDD) == 2
    drifted = [rest[0] + 0.3 * VDD, rest[1], rest[2], rest[3] - 0.05 * VDD]
    assert rest_errors(time, drifted, 5e-9, VDD) == 1
    with pytest.raises(WaveError):
        rest_errors(time, rest[:3], 5e-9, VDD)
    with pytest.raises(WaveError):
        rest_errors(time, rest, 20e-9, VDD)


def search_log(path, flip, widest=474e-12, runs=6, crossing=320e-9, placed=None, levels=None):
    """Bisection log of STOP's lead before the crossing, against a sampler that flips at the given lead."""
    lo, hi = 0.0, widest
    lines = ["run lead_s stop_s f0_v"]
    for run in range(1, runs + 1):
        lead = (lo + hi) / 2
        level = VDD if lead < flip else 0.0
        if levels and run in levels:
            level = levels[run]
        lines.append(f"{run} {lead:.6g} {crossing - lead:.6g} {level:.6g}")
        if abs(level - VDD / 2) < 0.6 * VDD / 2:
            hi = lo = lead
            break
        if level > VDD / 2:
            lo = lead
        else:
            hi = lead
    lines.append(f"boundary {(lo + hi) / 2 if placed is None else placed:.6g}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("flip", [150e-12, 310e-12])
def test_boundary_search_known_flip(tmp_path, flip):
    boundary, leads, stops = boundary_search(search_log(tmp_path / "log", flip), VDD)
    assert boundary == pytest.approx(flip, abs=474e-12 / 128)
    assert len(leads) == 6
    assert stops == pytest.approx(320e-9 - leads, abs=1e-12)


def test_boundary_search_reads_f0_high_as_late(tmp_path):
    # the same runs with F0 inverted contradict themselves
    log = search_log(tmp_path / "log", 150e-12)
    lines = log.read_text().splitlines()
    inverted = [line.rsplit(" ", 1)[0] + (" 0" if float(line.split()[-1]) > 1 else " 1.8")
                for line in lines[1:-1]]
    log.write_text("\n".join([lines[0], *inverted, lines[-1]]) + "\n")
    with pytest.raises(WaveError, match="late run leads"):
        boundary_search(log, VDD)


def test_boundary_search_undecided_run_ends_it(tmp_path):
    log = search_log(tmp_path / "log", 150e-12, levels={3: 0.9})
    boundary, leads, _ = boundary_search(log, VDD)
    assert len(leads) == 3
    assert boundary == pytest.approx(474e-12 * 3 / 8, rel=1e-5)
    good = log.read_text()
    log.write_text(good.replace("boundary", "4 1.6e-10 3.2e-07 1.8\nboundary"))
    with pytest.raises(WaveError, match="before the last"):
        boundary_search(log, VDD)
    # run 1 was early at 237 ps, so a flip at 300 ps contradicts it
    moved = good.replace("\n3 1.7775e-10 ", "\n3 3e-10 ")
    log.write_text(moved.replace("boundary 1.7775e-10", "boundary 3e-10"))
    with pytest.raises(WaveError, match="outside its decided runs"):
        boundary_search(log, VDD)


@pytest.mark.parametrize("flip, missing", [(0.5e-12, "late"), (480e-12, "early")])
def test_boundary_search_needs_both_decisions(tmp_path, flip, missing):
    with pytest.raises(WaveError, match=f"no {missing} run"):
        boundary_search(search_log(tmp_path / "log", flip), VDD)


def test_boundary_search_deck_must_agree(tmp_path):
    with pytest.raises(WaveError, match="placed from"):
        boundary_search(search_log(tmp_path / "log", 150e-12, placed=88e-12), VDD)


def test_boundary_search_missing_or_garbled(tmp_path):
    with pytest.raises(WaveError, match="missing"):
        boundary_search(tmp_path / "none", VDD)
    good = search_log(tmp_path / "log", 150e-12).read_text()
    for garbled in (good.replace("run lead_s", "run lead"),
                    good.replace("\n2 ", "\n3 "),
                    good.replace("\n2 ", "\n2 x"),
                    good.replace("boundary", "bound"),
                    good.rsplit("boundary", 1)[0],
                    good.splitlines()[0] + "\n" + good.splitlines()[-1] + "\n",
                    good.replace("\n4 ", "\n4 1e-10 "),
                    ""):
        (tmp_path / "log").write_text(garbled)
        with pytest.raises(WaveError):
            boundary_search(tmp_path / "log", VDD)
