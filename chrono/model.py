import math
from dataclasses import dataclass

import numpy as np

from . import bins, decoder, lfsr
from .bins import EDGES
from .logic_model import REST_LEVELS, frame_from_counts, frame_from_edges

CODES = decoder.CODES
GROSS_LSB = 4
NO_HIT = -2                 # code of a stop without HIT, since -1 is the code before the range
CHUNK = 1 << 20             # stops per pass, to bound the memory

# Flips of each node in phase order and the levels they leave
NODE_FLIPS = tuple(tuple(index for index, (node, _) in enumerate(EDGES) if node == number)
                   for number in range(len(REST_LEVELS)))
NODE_AFTER = tuple(np.array([EDGES[index][1] for index in flips]) for flips in NODE_FLIPS)


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Channel:
    """Timing of one channel, in seconds from EN's rise at the STOP pin."""
    first_rise: float       # r_0
    periods: tuple          # P_1..P_K, P_k from r_k-1 to r_k
    settled: float          # P_k for k > K
    flips: tuple            # flip i of period j at r_j + flips[i] P_j+1, in the order of EDGES
    aperture0: float        # S0 takes the stop on the CLK0 edge at r_j if STOP < r_j + aperture0 P_j+1
    aperture4: float        # S4 takes it on the CLK4 edge of period j if STOP < r_j + aperture4 P_j+1
    window: float           # node samplers undecided within window/2 of a flip
    jitter_walk: float      # rms per period, sqrt(k) growth
    jitter_period: float    # rms period error, k growth

    def __post_init__(self):
        object.__setattr__(self, "periods", tuple(float(value) for value in np.ravel(self.periods)))
        object.__setattr__(self, "flips", tuple(float(value) for value in np.ravel(self.flips)))
        scalars = ("first_rise", "settled", "aperture0", "aperture4", "window", "jitter_walk", "jitter_period")
        for name in scalars:
            object.__setattr__(self, name, float(getattr(self, name)))

        values = [getattr(self, name) for name in scalars] + list(self.periods) + list(self.flips)
        if not np.all(np.isfinite(values)):
            raise ChannelError("a parameter is not finite")
        if len(self.flips) != len(EDGES):
            raise ChannelError(f"{len(self.flips)} flips, need {len(EDGES)}")
        if self.settled <= 0 or any(period <= 0 for period in self.periods):
            raise ChannelError("a period is not positive")
        if self.first_rise <= 0:
            raise ChannelError("N0 rises before EN")
        widths = np.diff(np.append(self.flips, self.flips[0] + 1))
        if np.any(widths <= 0):
            raise ChannelError(f"flips out of phase order: {self.flips}")
        if min(self.window, self.jitter_walk, self.jitter_period) < 0:
            raise ChannelError("negative window or jitter")


@dataclass(frozen=True)
class Density:
    """Code density of one channel over codes 0..4087."""
    histogram: np.ndarray   # stops per code
    dnl: np.ndarray         # per code, LSB
    inl: np.ndarray         # per transition 0..4088, LSB, end-point
    dnl_lsb: float
    dnl_code: int
    inl_lsb: float
    inl_code: int           # transition k opens code k
    gross_errors: int       # hits more than GROSS_LSB from their stop
    missed: int             # stops inside codes 0..4087 without HIT
    outside: int            # stops not in codes 0..4087
    frames: int             # distinct frames, each decoded once
    stops: int
    start: float            # T0, the start of code 0, s
    lsb: float              # mean code width, s


# RING
def period_lengths(channel, count):
    """P_1..P_count: the measured periods, then the settled one."""
    measured = np.asarray(channel.periods[:count])
    return np.concatenate([measured, np.full(count - len(measured), channel.settled)])


def edges(channel, count):
    """r_k = first_rise + P_1 + ... + P_k for k = 0..count."""
    return channel.first_rise + np.concatenate([[0.0], np.cumsum(period_lengths(channel, count))])


def flip_times(channel, count):
    """F[j, i] = r_j + flips[i] P_j+1 for periods j = 0..count-1."""
    return edges(channel, count)[:-1, None] + np.outer(period_lengths(channel, count), channel.flips)


def bin_widths(channel):
    """Bin i of a settled period: (flips[i+1] - flips[i]) P, the last closing at flips[0] + 1."""
    return bins.bin_widths(np.asarray(channel.flips) * channel.settled, channel.settled)


def gate(channel, t_last):
    """Capture instants of S0 and S4 and the flips of each node, until three rises after t_last."""
    if not math.isfinite(t_last):
        raise ChannelError(f"stop at {t_last}")
    count = max(len(channel.periods), lfsr.LENGTH) + 8
    while np.searchsorted(edges(channel, count), t_last, "right") + 3 > count:
        count *= 2
    rises = edges(channel, count)[:-1]
    lengths = period_lengths(channel, count)
    capture0 = rises + channel.aperture0 * lengths
    capture4 = rises + channel.aperture4 * lengths
    flips = flip_times(channel, count)

    # Early periods of unequal length can overlap two periods' flips or captures
    if np.any(np.diff(flips.ravel()) <= 0):
        raise ChannelError("flips of successive periods overlap")
    if np.any(np.diff(capture0) <= 0) or np.any(np.diff(capture4) <= 0):
        raise ChannelError("capture instants of successive periods overlap")
    node_flips = [flips[:, indices].ravel() for indices in NODE_FLIPS]
    return capture0, capture4, node_flips


def node_levels(node_flips, ring, window=0.0, rng=None):
    """Levels of N0..N3 after their latest flip at or before ring; REST_LEVELS before the first.

    A node within window/2 of one of its flips takes a random level from rng.
    """
    levels = []
    for times, after, rest in zip(node_flips, NODE_AFTER, REST_LEVELS):
        latest = np.searchsorted(times, ring, "right") - 1
        level = np.where(latest >= 0, after[latest % 2], rest)
        if rng is not None and window > 0:
            since = np.where(latest >= 0, ring - times[np.maximum(latest, 0)], np.inf)
            until = np.where(latest + 1 < len(times), times[np.minimum(latest + 1, len(times) - 1)] - ring, np.inf)
            undecided = np.minimum(since, until) < window / 2
            level = np.where(undecided, rng.integers(0, 2, len(ring)), level)
        levels.append(level)
    return levels


# ONE STOP
def frame_at(channel, t_stop):
    """Frame for one stop on the nominal ring; a stop exactly at a flip counts as after it."""
    capture0, capture4, node_flips = gate(channel, t_stop)
    levels = tuple(int(level[0]) for level in node_levels(node_flips, np.array([float(t_stop)])))
    return frame_from_edges(list(capture0), list(capture4), t_stop, levels, early=t_stop <= 0)


def code_at(channel, t_stop):
    return decoder.decode(frame_at(channel, t_stop)).code


# MANY STOPS
class FrameTable:
    """Frame keys to codes, decoding each distinct frame once."""

    def __init__(self):
        self.codes = {}     # key to code
        self.frames = {}    # frame to code

    def decode(self, key):
        key = int(key)
        if key not in self.codes:
            hit, levels, w, count = key & 1, (key >> 1) & 15, (key >> 5) & 1, key >> 6
            frame = tuple(frame_from_counts(count, w, [(levels >> node) & 1 for node in range(4)], hit))
            if frame not in self.frames:
                code = decoder.decode(frame).code
                self.frames[frame] = NO_HIT if code is None else code
            self.codes[key] = self.frames[frame]
        return self.codes[key]

    def lookup(self, keys):
        present = np.flatnonzero(np.bincount(keys))
        table = np.zeros(present[-1] + 1, dtype=np.int64)
        table[present] = [self.decode(key) for key in present]
        return table[keys]


def stop_codes(channel, stops, rng=None, table=None):
    """Code of every stop, NO_HIT without HIT.

    With rng, every stop is its own gate: its ring runs late by
    sqrt(k) jitter_walk n1 + k jitter_period n2, k = (t - r_0) / settled,
    and a node sampler within window/2 of a flip decides at random.
    """
    stops = np.asarray(stops, dtype=float)
    table = FrameTable() if table is None else table
    capture0, capture4, node_flips = gate(channel, float(stops.max()))

    # Ring time of each stop
    ring = stops
    if rng is not None and (channel.jitter_walk > 0 or channel.jitter_period > 0):
        periods = np.maximum(stops - channel.first_rise, 0.0) / channel.settled
        walk = np.sqrt(periods) * channel.jitter_walk * rng.standard_normal(len(stops))
        drift = periods * channel.jitter_period * rng.standard_normal(len(stops))
        ring = stops - walk - drift

    # Count, CLK4 edges and HIT as in the logic model's capture
    passed0 = np.searchsorted(capture0, ring, "right")
    passed4 = np.searchsorted(capture4, ring, "right")
    count = np.minimum(passed0 + 1, len(capture0))
    edges4 = np.minimum(passed4 + 1, len(capture4))
    hit = (passed0 + 1 < len(capture0)) & (passed4 + 1 < len(capture4)) & (stops > 0)

    levels = node_levels(node_flips, ring, channel.window, rng)
    pattern = sum(level << node for node, level in enumerate(levels))
    keys = (((count * 2 + edges4 % 2) * 16 + pattern) * 2 + hit).astype(np.int64)
    return table.lookup(keys)


def code_density(channel, per_code=2000, margin_codes=4, seed=1):
    """Code density of stops on an even grid, per_code stops per settled/8 with one random offset.

    The grid spans codes 0..4087 and margin_codes more at each end. On an even
    grid every count is exact within one stop, so the INL carries no sampling
    noise (random stops at 2000 a code would give about 0.7 LSB rms at mid-range).

    T0 = r_0 + flips[0] P_1, T4088 = r_511 + flips[0] P_512, LSB = (T4088 - T0) / 4088
    DNL_n = H_n / mean(H) - 1
    INL_k = DNL_0 + ... + DNL_k-1, end-point, so INL_0 = INL_4088 = 0
    gross: a hit with |code + 0.5 - (t - T0) / LSB| > 4
    missed: no HIT for T0 <= t < T4088
    """
    if per_code < 1 or margin_codes < 0:
        raise ChannelError(f"per_code {per_code}, margin_codes {margin_codes}")
    rng = np.random.default_rng(seed)
    rises = edges(channel, lfsr.LENGTH + 1)
    lengths = period_lengths(channel, lfsr.LENGTH + 1)
    start = rises[0] + channel.flips[0] * lengths[0]
    end = rises[lfsr.LENGTH] + channel.flips[0] * lengths[lfsr.LENGTH]
    lsb = (end - start) / CODES

    # Grid
    nominal = channel.settled / 8
    step = nominal / per_code
    first = start - margin_codes * nominal
    total = math.ceil((end - start + 2 * margin_codes * nominal) / step)
    offset = rng.random()

    table = FrameTable()
    histogram = np.zeros(CODES, dtype=np.int64)
    gross = missed = outside = 0
    for begin in range(0, total, CHUNK):
        stops = first + (np.arange(begin, min(begin + CHUNK, total)) + offset) * step
        codes = stop_codes(channel, stops, rng, table)
        inside = (codes >= 0) & (codes < CODES)
        histogram += np.bincount(codes[inside], minlength=CODES)
        outside += int(np.count_nonzero(~inside))
        position = (stops - start) / lsb
        hit = codes != NO_HIT
        gross += int(np.count_nonzero(hit & (np.abs(codes + 0.5 - position) > GROSS_LSB)))
        missed += int(np.count_nonzero(~hit & (position >= 0) & (position < CODES)))

    if not histogram.any():
        raise ChannelError("no stop decoded inside the range")
    dnl = histogram / histogram.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    dnl_code = int(np.argmax(np.abs(dnl)))
    inl_code = int(np.argmax(np.abs(inl)))
    return Density(histogram=histogram, dnl=dnl, inl=inl,
                   dnl_lsb=float(abs(dnl[dnl_code])), dnl_code=dnl_code,
                   inl_lsb=float(abs(inl[inl_code])), inl_code=inl_code,
                   gross_errors=gross, missed=missed, outside=outside, frames=len(table.frames), stops=total,
                   start=float(start), lsb=float(lsb))


# AGREEMENT
def agreement_lsb(measured, predicted):
    """Worst code difference after removing the mean: max |d_i - mean(d)|, d_i = measured_i - predicted_i."""
    if len(measured) != len(predicted) or not measured:
        raise ChannelError("measured and predicted codes must be equal, non-empty lists")
    if any(code is None for code in list(measured) + list(predicted)):
        raise ChannelError("a conversion gave no code")
    difference = np.asarray(measured, dtype=float) - np.asarray(predicted, dtype=float)
    return float(np.max(np.abs(difference - difference.mean())))


def code_edges(channel, code):
    """Start and end of a code in STOP time: code 8k + p runs from flip p to flip p + 1 of period k."""
    period, phase = divmod(int(code), len(EDGES))
    flips = flip_times(channel, period + 2).ravel()
    return float(flips[period * len(EDGES) + phase]), float(flips[period * len(EDGES) + phase + 1])


def place(channel, position):
    """STOP time at `position` codes from the start of code 0 (31.6 is 0.6 into code 31), on the model's own bins."""
    code = math.floor(position)
    start, end = code_edges(channel, code)
    return start + (position - code) * (end - start)
