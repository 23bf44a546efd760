import numpy as np
import pytest

from chrono import bins
from chrono.waves import WaveError

VDD = 1.8
PERIOD = 2.4e-9


def search_rows(flip, after, stops, pin_delay=10e-12, tau=40e-12):
    """Bisection rows for a sampler that flips to `after` at the pin time `flip`."""
    rows = []
    for stop in stops:
        pin = stop + pin_delay
        late = pin > flip
        high = late if after else not late
        decision = pin + 150e-12 - tau * np.log(abs(pin - flip) / 1e-9)
        rows.append([stop, VDD if high else 0.0, decision, pin])
    return rows


def bisection_stops(flip, after, lo, hi, steps=9, pin_delay=10e-12):
    stops = []
    for _ in range(steps):
        mid = (lo + hi) / 2
        stops.append(mid)
        if mid + pin_delay > flip:
            hi = mid
        else:
            lo = mid
    return stops


def test_flip_time_of_a_rising_and_a_falling_search():
    for after in (1, 0):
        flip = 5.1234e-9
        stops = bisection_stops(flip, after, flip - 400e-12, flip + 100e-12)
        found = bins.flip_time(search_rows(flip, after, stops), after, VDD)
        assert found == pytest.approx(flip, abs=1e-12)


def test_flip_time_with_the_wrong_edge_fails():
    flip = 5e-9
    stops = bisection_stops(flip, 1, flip - 400e-12, flip + 100e-12)
    with pytest.raises(WaveError, match="monotonic"):
        bins.flip_time(search_rows(flip, 1, stops), 0, VDD)


def test_flip_outside_the_window_fails():
    stops = np.linspace(5e-9, 5.4e-9, 9)
    with pytest.raises(WaveError, match="both decisions"):
        bins.flip_time(search_rows(6e-9, 1, stops), 1, VDD)


def test_undecided_level_fails():
    rows = search_rows(5e-9, 1, [4.9e-9, 5.1e-9])
    rows[1][1] = 0.8
    with pytest.raises(WaveError, match="undecided"):
        bins.flip_time(rows, 1, VDD)


def test_bin_widths_and_error():
    flips = 1e-9 + np.arange(8) * PERIOD / 8
    flips[3] += 30e-12                     # bin 2 long, bin 3 short
    widths = bins.bin_widths(flips, PERIOD)
    assert widths[2] == pytest.approx(PERIOD / 8 + 30e-12)
    assert widths[3] == pytest.approx(PERIOD / 8 - 30e-12)
    assert widths[7] == pytest.approx(PERIOD / 8)
    assert widths.sum() == pytest.approx(PERIOD)
    assert bins.bin_error_pct(widths, PERIOD) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_bin_error_takes_the_worst_in_both_orders(order):
    widths = np.full(8, PERIOD / 8)
    widths[1] += order * 15e-12
    widths[6] -= order * 45e-12
    assert bins.bin_error_pct(widths, PERIOD) == pytest.approx(15.0)


def test_swapped_flips_fail():
    flips = 1e-9 + np.arange(8) * PERIOD / 8
    flips[[2, 3]] = flips[[3, 2]]
    with pytest.raises(WaveError, match="order"):
        bins.bin_widths(flips, PERIOD)
    with pytest.raises(WaveError):
        bins.bin_widths(flips[:7], PERIOD)


def test_split_sign_and_worst_in_both_orders():
    offsets = np.zeros(8)
    offsets[0] = -40e-12                   # N0 rising
    offsets[4] = -70e-12                   # N0 falling
    split = bins.sampler_split(offsets)
    assert split[0] == pytest.approx(30e-12)
    assert np.allclose(split[1:], 0)
    assert bins.split_bins(offsets, PERIOD) == pytest.approx(0.1)
    for first, second in ((1, 7), (7, 1)):
        offsets = np.zeros(8)
        offsets[first] = 12e-12
        offsets[second] = 45e-12
        assert bins.split_bins(offsets, PERIOD) == pytest.approx(45e-12 / (PERIOD / 8))


def test_node_crossings_in_phase_order():
    time = np.linspace(0, 6 * PERIOD, 60001)
    vref = np.full_like(time, VDD / 2)
    # Node k lags N0 by k bins, and the odd nodes are inverted
    nodes = []
    for node in range(4):
        shift = node * PERIOD / 8
        wave = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (time - 0.5e-9 - shift) / PERIOD)
        nodes.append(VDD - wave if node % 2 else wave)
    centres, next_rise = bins.node_crossings(time, nodes, vref)
    start = 0.5e-9 + 2 * PERIOD
    assert centres[0] == pytest.approx(start, abs=1e-13)
    assert np.allclose(np.diff(centres), PERIOD / 8, atol=1e-13)
    assert next_rise - centres[0] == pytest.approx(PERIOD, abs=1e-13)
    nodes[1], nodes[2] = nodes[2], nodes[1]
    with pytest.raises(WaveError):
        bins.node_crossings(time, nodes, vref)


def test_regeneration_tau_from_a_known_slope():
    flip = 5e-9
    stops = flip + np.array([-250, 125, -62, 31, -16, 8, -4, 2, -1.0]) * 1e-12
    decisions = 200e-12 - 35e-12 * np.log(np.abs(stops - flip) / 1e-12)
    assert bins.regeneration_tau(stops, decisions, flip) == pytest.approx(35e-12)
    with pytest.raises(WaveError):
        bins.regeneration_tau(stops[:3], decisions[:3], flip)


def test_search_log_must_be_complete(tmp_path):
    good = tmp_path / "good.txt"
    lines = [" ".join(bins.SEARCH_HEADER)]
    for boundary in range(1, 9):
        lines.append(f"{boundary} 5e-09 1.8 5.2e-09 5.01e-09")
    good.write_text("\n".join(lines) + "\n")
    assert sorted(bins.read_search(good)) == list(range(1, 9))

    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(WaveError, match="boundaries"):
        bins.read_search(short)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:3] + ["4 5e-09 1.8 x 5.01e-09"] + lines[4:]) + "\n")
    with pytest.raises(WaveError):
        bins.read_search(garbled)

    with pytest.raises(FileNotFoundError):
        bins.read_search(tmp_path / "missing.txt")
