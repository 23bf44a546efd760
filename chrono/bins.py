from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waves import WaveError, crossings, load_wrdata

# Crossings of one period in phase order: node and the level of F after the edge
EDGES = ((0, 1), (1, 0), (2, 1), (3, 0), (0, 0), (1, 1), (2, 0), (3, 1))
EDGE_NAMES = ("n0_rise", "n1_fall", "n2_rise", "n3_fall", "n0_fall", "n1_rise", "n2_fall", "n3_rise")
NODES = tuple(f"v(xcore.n{node})" for node in range(4))

# Search log of bench bins: one row a run, searches in this order
SEARCH_HEADER = ["search", "stop_s", "pin_s", "f0_v", "f1_v", "f2_v", "f3_v",
                 "decision0_s", "decision1_s", "decision2_s", "decision3_s", "s0_v", "s4_v"]
PIN, LEVEL, DECISION, FLOP = 1, 2, 6, 10     # columns after the search name
SCAN = "scan"
BOUNDARY_SEARCHES = tuple(f"b{number}" for number in range(1, len(EDGES) + 1))
FLOP_SEARCHES = ("s0", "s4")
RUNS = {SCAN: 16, **{name: 5 for name in BOUNDARY_SEARCHES}, **{name: 4 for name in FLOP_SEARCHES}}
UNDECIDED = 0.3          # a level within this share of VDD from mid-rail


@dataclass(frozen=True)
class BinsResult:
    period: float            # measured free-run period, s
    centres: np.ndarray      # eight VREF crossings in phase order, s
    n0_rise: float
    n0_fall: float
    flips: np.ndarray        # STOP at the pin where each sampler flips, phase order, s
    offsets: np.ndarray      # flips - centres
    widths: np.ndarray       # eight bins, the last closing at flips[0] + period
    bin_error_pct: float
    split_bins: float
    slews: np.ndarray        # |dN/dt - dVREF/dt| of N0..N3, mean of both crossings, V/s
    tau: float               # worst regeneration time constant, s
    undecided_runs: int
    longest_decision: float  # STOP at the pin to the sampler's decision, decided runs, s
    window: float            # twice the largest distance of an undecided run from its flip, s
    s0_aperture: float       # S0's flip at the pin minus n0_rise, s
    s4_aperture: float       # S4's flip at the pin minus n0_fall, s

    def __post_init__(self):
        for name in ("centres", "flips", "offsets", "widths", "slews"):
            array = np.array(getattr(self, name), dtype=float)
            array.setflags(write=False)
            object.__setattr__(self, name, array)


def read_search(path):
    """Rows of a search log, grouped by search name, as float arrays without the name.

    Decision times and flop levels may be nan (not reached in that run); STOP times and
    sampler levels never are. The scan must be complete; the other searches are counted
    where they are used, after their scan has been judged.
    """
    with open(path) as handle:
        header = handle.readline().split()
        if header != SEARCH_HEADER:
            raise WaveError(f"{path}: header {header}, expected {SEARCH_HEADER}")
        rows = {}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(SEARCH_HEADER):
                raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(SEARCH_HEADER)}")
            if fields[0] not in RUNS:
                raise WaveError(f"{path}:{number}: unknown search {fields[0]!r}")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from None
            if not np.all(np.isfinite(values[:DECISION])):
                raise WaveError(f"{path}:{number}: STOP time or level missing")
            rows.setdefault(fields[0], []).append(values)
    result = {name: np.array(values) for name, values in rows.items()}
    scan_runs = len(result.get(SCAN, []))
    if scan_runs != RUNS[SCAN]:
        raise WaveError(f"{path}: {scan_runs} scan runs, expected {RUNS[SCAN]}")
    return result


def search_rows(log, name):
    """The runs of one search, which must be complete."""
    rows = log.get(name, np.zeros((0, len(SEARCH_HEADER) - 1)))
    if len(rows) != RUNS[name]:
        raise WaveError(f"search {name} has {len(rows)} runs, expected {RUNS[name]}")
    return rows


def undecided(levels, vdd):
    return np.abs(np.asarray(levels, dtype=float) - vdd / 2) < UNDECIDED * vdd


def flip_between(scan, search, after, vdd):
    """A flip from the scan runs around it and the bisection runs between them.

    scan and search hold (position, level) pairs, the position being a STOP time or an offset.
    Across the scan the output must change exactly once, from the old level to `after`. The
    flip is midway between the last run that kept the old level and the first that gave the
    new one. Runs that left the output between the rails are allowed only between those two.
    Returns the flip and the positions of the undecided runs.
    """
    scan = np.asarray(scan, dtype=float).reshape(-1, 2)
    search = np.asarray(search, dtype=float).reshape(-1, 2)
    runs = np.vstack([scan, search])
    open_runs = undecided(runs[:, 1], vdd)
    if open_runs.all():
        raise WaveError("every run left the output between the rails")

    # ONE TRANSITION ACROSS THE SCAN
    decided_scan = scan[~undecided(scan[:, 1], vdd)]
    decided_scan = decided_scan[np.argsort(decided_scan[:, 0])]
    late = (decided_scan[:, 1] > vdd / 2) == bool(after)
    changes = int(np.count_nonzero(np.diff(late.astype(int))))
    if changes == 0:
        raise WaveError("the search never saw both decisions, so the flip is outside its window")
    if changes > 1:
        raise WaveError(f"{changes} transitions across the scan, expected one")
    if late[0]:
        raise WaveError("the scan goes from the new level to the old one")

    # BRACKET OF DECIDED RUNS
    late = (runs[:, 1] > vdd / 2) == bool(after)
    last_early = runs[~open_runs & ~late, 0].max()
    first_late = runs[~open_runs & late, 0].min()
    if last_early >= first_late:
        raise WaveError("decisions are not monotonic in the STOP time")
    positions = runs[open_runs, 0]
    outside = positions[(positions < last_early) | (positions > first_late)]
    if len(outside):
        raise WaveError(f"undecided run {outside[0]:.6g} lies outside the bracket "
                        f"{last_early:.6g} to {first_late:.6g}, so it is not at the flip")
    return (last_early + first_late) / 2, positions


def window_offsets(times, edges, half_width):
    """Offset of each time from the nearest edge, and whether it lies within [-half_width, half_width)."""
    times = np.asarray(times, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if not len(edges):
        raise WaveError("no crossing to place the runs against")
    nearest = edges[np.argmin(np.abs(times[:, None] - edges[None, :]), axis=1)]
    offsets = times - nearest
    return offsets, (offsets >= -half_width) & (offsets < half_width)


def node_crossings(time, nodes, vref, first_rise=2):
    """The eight VREF crossings of one period in phase order, and the next N0 rise.

    The period starts at N0's rising crossing with index first_rise (from 0).
    """
    rises = crossings(time, nodes[0] - vref, 0.0, "rise")
    if len(rises) < first_rise + 2:
        raise WaveError(f"N0 has {len(rises)} rising crossings, need {first_rise + 2}")
    start, end = rises[first_rise], rises[first_rise + 1]
    result = []
    for node, after in EDGES:
        edge = "rise" if after else "fall"
        times = crossings(time, nodes[node] - vref, 0.0, edge)
        times = times[(times >= start) & (times < end)]
        if len(times) != 1:
            raise WaveError(f"N{node} has {len(times)} {edge} crossings in the period")
        result.append(float(times[0]))
    if np.any(np.diff(result) <= 0):
        raise WaveError(f"crossings out of phase order: {np.round(np.asarray(result) * 1e12, 1).tolist()} ps")
    return np.asarray(result), float(end)


def slew_at(time, value, instant):
    """Slope of value at instant, from the two samples around it, in V/s."""
    index = int(np.searchsorted(time, instant))
    if index <= 0 or index >= len(time):
        raise WaveError("instant outside the waveform")
    return (value[index] - value[index - 1]) / (time[index] - time[index - 1])


def bin_widths(flips, period):
    """Eight bin widths from the eight flip times of one period in phase order.

    The last bin closes at N0's rising flip one period later.
    """
    flips = np.asarray(flips, dtype=float)
    if flips.shape != (len(EDGES),):
        raise WaveError(f"{flips.shape} flips, need {len(EDGES)}")
    widths = np.diff(np.append(flips, flips[0] + period))
    if np.any(widths <= 0):
        raise WaveError(f"flips out of phase order: {np.round(flips * 1e12, 1).tolist()} ps")
    return widths


def bin_error_pct(widths, period):
    """Worst |width - T/8| in percent of T/8."""
    ideal = period / len(EDGES)
    return float(np.max(np.abs(np.asarray(widths) - ideal)) / ideal * 100)


def sampler_split(offsets):
    """Rising minus falling flip offset of each sampler, from offsets in phase order."""
    offsets = np.asarray(offsets, dtype=float)
    split = np.zeros(4)
    for (node, after), offset in zip(EDGES, offsets):
        split[node] += offset if after else -offset
    return split


def split_bins(offsets, period):
    """Worst |rising minus falling| flip offset over the four samplers, in bins."""
    return float(np.max(np.abs(sampler_split(offsets))) / (period / len(EDGES)))


def regeneration_tau(stops, decisions, flip, shortest=1e-12, longest=30e-12):
    """Slope of decision time against -ln|STOP - flip|, from runs between shortest and longest."""
    distance = np.abs(np.asarray(stops, dtype=float) - flip)
    delay = np.asarray(decisions, dtype=float)
    inside = (distance >= shortest) & (distance <= longest)
    if np.count_nonzero(inside) < 3:
        raise WaveError(f"{np.count_nonzero(inside)} runs between {shortest} and {longest} s from the flip")
    slope = np.polyfit(np.log(distance[inside]), delay[inside], 1)[0]
    return float(-slope)


def boundary_flip(log, number, edges, centre, period, vdd):
    """Flip offset of boundary number (0 to 7) against its crossing, from the scan and its bisection.

    Scan runs count at their offset from the nearest crossing of the same edge (edges, from
    the free run) within two bins. Returns the offset, the offsets of the undecided runs, the
    longest decision delay of a decided run, and the offsets and decision delays of every run
    whose sampler decided at all, for the regeneration fit.
    """
    node, after = EDGES[number]
    scan = log[SCAN]
    offsets, inside = window_offsets(scan[:, PIN], edges, period / 4)
    scan_runs = np.column_stack([offsets, scan[:, LEVEL + node]])[inside]
    rows = search_rows(log, BOUNDARY_SEARCHES[number])
    search_runs = np.column_stack([rows[:, PIN] - centre, rows[:, LEVEL + node]])
    flip, open_offsets = flip_between(scan_runs, search_runs, after, vdd)

    # DECISION DELAYS
    # A run that left F between the rails may still have a latch decision, which the fit uses.
    runs = np.vstack([scan[inside], rows])
    run_offsets = np.concatenate([offsets[inside], search_runs[:, 0]])
    delays = runs[:, DECISION + node] - runs[:, PIN]
    decided = ~undecided(runs[:, LEVEL + node], vdd)
    if not np.all(np.isfinite(delays[decided])):
        raise WaveError(f"search {BOUNDARY_SEARCHES[number]}: a decided run has no decision time")
    timed = np.isfinite(delays)
    return flip, open_offsets, float(np.max(delays[decided])), run_offsets[timed], delays[timed]


def flop_flip(log, flop, vdd):
    """STOP time at the pin where S0 (flop 0) or S4 (flop 1) stops capturing STOP on its edge.

    Both flops read high at their probe when STOP came early, so the level after the flip is
    low. Only scan runs that lasted until the flop was read count. Returns the flip and the
    undecided STOP times.
    """
    name = FLOP_SEARCHES[flop]
    scan = log[SCAN]
    rows = search_rows(log, name)
    if not np.all(np.isfinite(rows[:, FLOP + flop])):
        raise WaveError(f"search {name}: a run ended before the flop was read")
    read = np.isfinite(scan[:, FLOP + flop])
    return flip_between(scan[read][:, [PIN, FLOP + flop]], rows[:, [PIN, FLOP + flop]], 0, vdd)


def measure(folder, vdd):
    """Flips, bins, apertures and regeneration from a run folder of bench bins."""
    folder = Path(folder)
    free = load_wrdata(folder / "bins_free.txt")
    missing = [name for name in NODES + ("v(vref)",) if name not in free]
    if missing:
        raise WaveError(f"bins_free.txt lacks {missing}")
    time, vref = free["time"], free["v(vref)"]
    nodes = [free[name] for name in NODES]
    centres, next_rise = node_crossings(time, nodes, vref)
    period = next_rise - centres[0]
    log = read_search(folder / "bins_search.txt")

    # SAMPLER FLIPS
    offsets = np.zeros(len(EDGES))
    taus, longest, window, open_count = [], 0.0, 0.0, 0
    for number, (node, after) in enumerate(EDGES):
        edges = crossings(time, nodes[node] - vref, 0.0, "rise" if after else "fall")
        flip, open_offsets, slowest, run_offsets, delays = boundary_flip(
            log, number, edges, centres[number], period, vdd)
        offsets[number] = flip
        open_count += len(open_offsets)
        if len(open_offsets):
            window = max(window, 2 * float(np.max(np.abs(open_offsets - flip))))
        longest = max(longest, slowest)
        taus.append(regeneration_tau(run_offsets, delays, flip))
    flips = centres + offsets
    widths = bin_widths(flips, period)

    # S0 AND S4
    apertures = [flop_flip(log, flop, vdd)[0] - reference for flop, reference in enumerate((centres[0], centres[4]))]

    # NODE SLEW AT THE CROSSINGS
    slews = []
    for node in range(4):
        rise = centres[EDGES.index((node, 1))]
        fall = centres[EDGES.index((node, 0))]
        slews.append((abs(slew_at(time, nodes[node] - vref, rise))
                      + abs(slew_at(time, nodes[node] - vref, fall))) / 2)

    return BinsResult(
        period=period,
        centres=centres,
        n0_rise=float(centres[0]),
        n0_fall=float(centres[4]),
        flips=flips,
        offsets=offsets,
        widths=widths,
        bin_error_pct=bin_error_pct(widths, period),
        split_bins=split_bins(offsets, period),
        slews=np.array(slews),
        tau=max(taus),
        undecided_runs=open_count,
        longest_decision=longest,
        window=window,
        s0_aperture=apertures[0],
        s4_aperture=apertures[1],
    )

