import numpy as np
import pytest

from chrono import bins
from chrono.waves import WaveError

VDD = 1.8
PERIOD = 2.4e-9
BIN = PERIOD / 8
START = 0.5e-9                         # N0's first rising crossing
CENTRE = START + 2 * PERIOD            # the measured period starts at the third
PIN_DELAY = 9e-12
RUN_AFTER_STOP = 2e-9
TAU = 40e-12
OFFSETS = np.array([-0.9, -0.55, -0.5, -0.6, -0.45, -0.62, -0.52, -0.3]) * BIN
APERTURES = (0.7 * BIN, 0.85 * BIN)    # S0 from N0's rise, S4 from N0's fall


# SYNTHETIC RING AND SAMPLERS
def free_run(path):
    """bins_free.txt of a ring whose node k lags N0 by k bins, odd nodes inverted."""
    time = np.linspace(0, 18e-9, 90001)
    vref = np.full_like(time, VDD / 2)
    columns = [time]
    for node in range(4):
        wave = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (time - START - node * BIN) / PERIOD)
        columns.append(VDD - wave if node % 2 else wave)
    columns.append(vref)
    header = "time v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(vref)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def centres():
    return CENTRE + np.arange(8) * BIN


def nearest_flip(node, pin, offsets):
    flips = [centres()[number] + offsets[number] for number, (edge_node, _) in enumerate(bins.EDGES)
             if edge_node == node]
    distances = [(pin - flip + PERIOD / 2) % PERIOD - PERIOD / 2 for flip in flips]
    return min(distances, key=abs)


def sampler_level(node, pin, offsets, metastable):
    """F of sampler node: high after its node's rising flip, mid-rail within metastable of a flip."""
    if abs(nearest_flip(node, pin, offsets)) < metastable:
        return 0.8
    rise = centres()[bins.EDGES.index((node, 1))] + offsets[bins.EDGES.index((node, 1))]
    fall = centres()[bins.EDGES.index((node, 0))] + offsets[bins.EDGES.index((node, 0))]
    return VDD if (pin - rise) % PERIOD < (fall - rise) % PERIOD else 0.0


def deck_log(path, offsets=OFFSETS, apertures=APERTURES, metastable=0.0):
    """A search log written the way bench bins runs its scan and bisections."""
    probes = (CENTRE + 0.45 * PERIOD, CENTRE + PERIOD / 2 + 0.45 * PERIOD)
    flop_flips = (CENTRE + apertures[0], CENTRE + PERIOD / 2 + apertures[1])
    lines = [" ".join(bins.SEARCH_HEADER)]

    def run(name, stop, end):
        pin = stop + PIN_DELAY
        levels = [sampler_level(node, pin, offsets, metastable) for node in range(4)]
        decisions = [pin + 150e-12 + TAU * np.log(1e-9 / max(abs(nearest_flip(node, pin, offsets)), 1e-15))
                     for node in range(4)]
        flops = [(VDD if pin < flip else 0.0) if probe <= end else float("nan")
                 for probe, flip in zip(probes, flop_flips)]
        values = [stop, pin, *levels, *decisions, *flops]
        lines.append(" ".join([name] + [f"{value:.6g}" for value in values]))
        return levels, flops

    # SCAN
    scan_stops = CENTRE - BIN + np.arange(16) * PERIOD / 16
    scan = [run(bins.SCAN, stop, stop + RUN_AFTER_STOP) for stop in scan_stops]

    # BOUNDARIES
    for number, (node, after) in enumerate(bins.EDGES):
        lo, hi = 0.0, 1.0
        for stop, (levels, _) in zip(scan_stops, scan):
            own = (stop - centres()[number] + PERIOD / 2) % PERIOD - PERIOD / 2
            if not -PERIOD / 4 <= own < PERIOD / 4 or abs(levels[node] - VDD / 2) < 0.3 * VDD:
                continue
            target = centres()[number] + own
            if (levels[node] > VDD / 2) == bool(after):
                hi = min(hi, target)
            else:
                lo = max(lo, target)
        for _ in range(bins.RUNS[bins.BOUNDARY_SEARCHES[number]]):
            stop = (lo + hi) / 2
            levels, _ = run(bins.BOUNDARY_SEARCHES[number], stop, stop + RUN_AFTER_STOP)
            if (levels[node] > VDD / 2) == bool(after):
                hi = stop
            else:
                lo = stop

    # FLOPS
    for flop, name in enumerate(bins.FLOP_SEARCHES):
        read = [(stop, flops[flop]) for stop, (_, flops) in zip(scan_stops, scan) if not np.isnan(flops[flop])]
        lo = max(stop for stop, level in read if level > VDD / 2)
        hi = min(stop for stop, level in read if level < VDD / 2)
        for _ in range(bins.RUNS[name]):
            stop = (lo + hi) / 2
            _, flops = run(name, stop, probes[flop] + 10e-12)
            if flops[flop] > VDD / 2:
                lo = stop
            else:
                hi = stop
    path.write_text("\n".join(lines) + "\n")
    return lines


@pytest.fixture
def folder(tmp_path):
    free_run(tmp_path / "bins_free.txt")
    deck_log(tmp_path / "bins_search.txt")
    return tmp_path


# WHOLE RUN FOLDER
def test_measure_recovers_the_flips_and_apertures(folder):
    result = bins.measure(folder, VDD)
    resolution = PERIOD / 16 / 2 ** 5 / 2
    assert result.period == pytest.approx(PERIOD, abs=1e-13)
    assert np.allclose(result.centres, centres(), atol=1e-13)
    assert result.n0_rise == pytest.approx(CENTRE, abs=1e-13)
    assert result.n0_fall == pytest.approx(CENTRE + PERIOD / 2, abs=1e-13)
    assert np.allclose(result.offsets, OFFSETS, atol=resolution + 1e-14)
    assert np.allclose(result.flips, centres() + result.offsets)
    widths = BIN + np.diff(np.append(OFFSETS, OFFSETS[0]))
    assert np.allclose(result.widths, widths, atol=2 * resolution + 1e-14)
    assert result.bin_error_pct == pytest.approx(bins.bin_error_pct(result.widths, PERIOD))
    assert result.split_bins == pytest.approx(0.45, abs=2 * resolution / BIN)
    assert result.slews == pytest.approx(np.full(4, np.pi * VDD / PERIOD), rel=1e-3)
    # The nearest runs sit half a bracket either side of the estimate, not of the flip
    assert result.tau == pytest.approx(TAU, rel=0.4)
    assert result.undecided_runs == 0
    assert result.window == 0
    assert result.longest_decision > 150e-12 + TAU * np.log(1e-9 / 5e-12)

    flop_resolution = PERIOD / 16 / 2 ** 4 / 2
    assert result.s0_aperture == pytest.approx(APERTURES[0], abs=flop_resolution)
    assert result.s4_aperture == pytest.approx(APERTURES[1], abs=flop_resolution)
    with pytest.raises(AttributeError):
        result.tau = 0


def test_apertures_in_swapped_order(tmp_path):
    free_run(tmp_path / "bins_free.txt")
    deck_log(tmp_path / "bins_search.txt", apertures=APERTURES[::-1])
    result = bins.measure(tmp_path, VDD)
    flop_resolution = PERIOD / 16 / 2 ** 4 / 2
    assert result.s0_aperture == pytest.approx(APERTURES[1], abs=flop_resolution)
    assert result.s4_aperture == pytest.approx(APERTURES[0], abs=flop_resolution)


def test_undecided_run_is_counted_and_bracketed(tmp_path):
    # The fourth run of boundary 2 lands 0.375 ps after its flip at -150 ps and leans
    # early, so the decided runs around it are at -159.75 and -145.6875 ps.
    free_run(tmp_path / "bins_free.txt")
    deck_log(tmp_path / "bins_search.txt", metastable=0.5e-12)
    result = bins.measure(tmp_path, VDD)
    assert result.undecided_runs == 1
    assert result.offsets[2] == pytest.approx((-159.75e-12 - 145.6875e-12) / 2, abs=0.05e-12)
    assert result.window == pytest.approx(2 * (152.71875e-12 - 150.375e-12), abs=0.05e-12)
    others = np.delete(np.arange(8), 2)
    assert np.allclose(result.offsets[others], OFFSETS[others], atol=PERIOD / 16 / 2 ** 6 + 1e-14)


def test_truncated_or_garbled_log_fails(folder):
    log = folder / "bins_search.txt"
    lines = log.read_text().splitlines()

    log.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(WaveError, match="s4 has 2 runs"):
        bins.measure(folder, VDD)

    log.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(WaveError, match="fields"):
        bins.measure(folder, VDD)

    log.write_text("\n".join(lines[:10]) + "\n")
    with pytest.raises(WaveError, match="scan runs"):
        bins.measure(folder, VDD)

    fields = lines[20].split()
    fields[4] = "x"
    log.write_text("\n".join(lines[:20] + [" ".join(fields)] + lines[21:]) + "\n")
    with pytest.raises(WaveError):
        bins.measure(folder, VDD)

    fields = lines[20].split()
    fields[1] = "nan"
    log.write_text("\n".join(lines[:20] + [" ".join(fields)] + lines[21:]) + "\n")
    with pytest.raises(WaveError, match="missing"):
        bins.measure(folder, VDD)

    log.write_text("\n".join([lines[0].replace("pin_s", "pin")] + lines[1:]) + "\n")
    with pytest.raises(WaveError, match="header"):
        bins.measure(folder, VDD)

    log.unlink()
    with pytest.raises(FileNotFoundError):
        bins.measure(folder, VDD)


def test_flop_run_that_ends_before_its_probe_fails(folder):
    log = folder / "bins_search.txt"
    lines = log.read_text().splitlines()
    fields = lines[-5].split()
    assert fields[0] == "s0"
    fields[-2] = "nan"
    log.write_text("\n".join(lines[:-5] + [" ".join(fields)] + lines[-4:]) + "\n")
    with pytest.raises(WaveError, match="before the flop was read"):
        bins.measure(folder, VDD)


# ONE FLIP FROM ITS RUNS
def runs(positions, after, flip):
    """(position, level) pairs of a sampler that flips to `after` at `flip`."""
    return [[position, VDD if (position > flip) == bool(after) else 0.0] for position in positions]


SCAN_POSITIONS = np.arange(-4, 4) * 150e-12


def test_flip_of_a_rising_and_a_falling_search():
    for after in (1, 0):
        flip = -52e-12
        search = runs([-75e-12, -37.5e-12, -56e-12, -46.9e-12], after, flip)
        found, open_runs = bins.flip_between(runs(SCAN_POSITIONS, after, flip), search, after, VDD)
        assert found == pytest.approx((-56e-12 - 46.9e-12) / 2)
        assert len(open_runs) == 0


def test_flip_with_the_wrong_edge_fails():
    scan = runs(SCAN_POSITIONS, 1, -52e-12)
    with pytest.raises(WaveError, match="new level to the old"):
        bins.flip_between(scan, [], 0, VDD)


def test_undecided_run_between_the_bracket_gives_its_midpoint():
    scan = runs(SCAN_POSITIONS, 1, 10e-12)
    search = [[75e-12, VDD], [37.5e-12, VDD], [18.75e-12, VDD], [9.4e-12, 0.8], [4.7e-12, 0.0]]
    flip, open_runs = bins.flip_between(scan, search, 1, VDD)
    assert flip == pytest.approx((4.7e-12 + 18.75e-12) / 2)
    assert open_runs.tolist() == [9.4e-12]


def test_all_runs_undecided_fail():
    scan = [[position, 0.9] for position in SCAN_POSITIONS]
    with pytest.raises(WaveError, match="between the rails"):
        bins.flip_between(scan, [[0.0, 1.0]], 1, VDD)


def test_scan_with_two_transitions_fails():
    scan = runs(SCAN_POSITIONS, 1, -52e-12)
    scan[1][1] = VDD                       # a second flip far before the first
    with pytest.raises(WaveError, match="3 transitions"):
        bins.flip_between(scan, [], 1, VDD)
    scan = runs(SCAN_POSITIONS, 1, -52e-12)
    scan[-1][1] = 0.0
    with pytest.raises(WaveError, match="2 transitions"):
        bins.flip_between(scan, [], 1, VDD)


def test_search_that_never_sees_both_decisions_fails():
    for after, flip in ((1, 1e-9), (0, -1e-9), (1, -1e-9)):
        scan = runs(SCAN_POSITIONS, after, flip)
        with pytest.raises(WaveError, match="both decisions"):
            bins.flip_between(scan, runs([100e-12, 120e-12], after, flip), after, VDD)


def test_undecided_run_far_outside_the_bracket_fails():
    scan = runs(SCAN_POSITIONS, 1, -52e-12)
    scan[0][1] = 0.9
    with pytest.raises(WaveError, match="outside the bracket"):
        bins.flip_between(scan, runs([-75e-12, -37.5e-12], 1, -52e-12), 1, VDD)


def test_reversal_inside_the_bisection_fails():
    scan = runs(SCAN_POSITIONS, 1, -52e-12)
    search = [[-75e-12, VDD], [-37.5e-12, 0.0]]
    with pytest.raises(WaveError, match="monotonic"):
        bins.flip_between(scan, search, 1, VDD)


def test_window_offsets_take_the_nearest_edge():
    edges = np.array([1e-9, 3.4e-9, 5.8e-9])
    offsets, inside = bins.window_offsets([2.9e-9, 3.0e-9, 3.9e-9, 4.7e-9], edges, PERIOD / 4)
    assert np.allclose(offsets, [-0.5e-9, -0.4e-9, 0.5e-9, -1.1e-9])
    assert inside.tolist() == [True, True, True, False]


# BINS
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
