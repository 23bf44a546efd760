import numpy as np

from .waves import WaveError, crossings

# Crossings of one period in phase order: node and the level of F after the edge
EDGES = ((0, 1), (1, 0), (2, 1), (3, 0), (0, 0), (1, 1), (2, 0), (3, 1))
EDGE_NAMES = ("n0_rise", "n1_fall", "n2_rise", "n3_fall", "n0_fall", "n1_rise", "n2_fall", "n3_rise")
SEARCH_HEADER = ["boundary", "stop_s", "f_v", "decision_s", "pin_s"]


def read_search(path):
    """Rows of a bisection log, grouped by boundary 1 to 8."""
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
                raise WaveError(f"{path}:{number}: {len(fields)} fields")
            try:
                boundary = int(fields[0])
                values = [float(field) for field in fields[1:]]
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from None
            rows.setdefault(boundary, []).append(values)
    if sorted(rows) != list(range(1, len(EDGES) + 1)):
        raise WaveError(f"{path}: boundaries {sorted(rows)}, expected 1 to {len(EDGES)}")
    return rows


def flip_time(rows, after, vdd):
    """STOP time at the pin where F flips to `after`, from the runs of one bisection.

    Each row is (source STOP time, final F, decision time, STOP time at the pin). The flip
    lies between the latest STOP that gave the old level and the earliest that gave the new.
    """
    rows = np.asarray(rows, dtype=float)
    level = rows[:, 1]
    if np.any(np.abs(level - vdd / 2) < 0.3 * vdd):
        raise WaveError(f"F undecided at the end of a run: {np.round(level, 3).tolist()}")
    late = (level > vdd / 2) == bool(after)
    if late.all() or not late.any():
        raise WaveError("the search never saw both decisions, so the flip is outside its window")
    last_early = rows[~late][np.argmax(rows[~late, 0])]
    first_late = rows[late][np.argmin(rows[late, 0])]
    if last_early[0] >= first_late[0]:
        raise WaveError("decisions are not monotonic in the STOP time")
    return (last_early[3] + first_late[3]) / 2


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
