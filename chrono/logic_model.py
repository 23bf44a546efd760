import math

from . import lfsr


REST_LEVELS = (0, 1, 0, 1)     # N0..N3 with EN low


def node_levels(t, period):
    """Levels of N0..N3 at time t after the first N0 rise; the ring rests at 0101 before it."""
    if t < 0:
        return REST_LEVELS
    bins = (t % period) / (period / 8)
    return (int(bins < 4), int(not 1 <= bins < 5), int(2 <= bins < 6), int(not 3 <= bins < 7))


def ring_edges(period, en_fall):
    """Rising edges of CLK0 and CLK4 in a gate, times from the first CLK0 edge.

    CLK0 rises at every whole period and CLK4 half a period later. EN's fall
    forces N0 low, so CLK4 also rises at en_fall when CLK0 is high then; an
    N0 rise cut by EN leaves a CLK0 runt and that early CLK4 edge.
    """
    clk0 = [index * period for index in range(math.ceil(en_fall / period))]
    clk4 = [(index + 0.5) * period for index in range(math.ceil(en_fall / period - 0.5))]
    if 0 < en_fall % period <= period / 2:
        clk4.append(en_fall)
    return clk0, clk4


def capture(edges, t_stop, aperture):
    """Edges counted up to the one that captures the stop, and whether another edge follows it."""
    for index, edge in enumerate(edges):
        if edge + aperture > t_stop:
            return index + 1, index + 1 < len(edges)
    return len(edges), False


def frame_from_edges(clk0, clk4, t_stop, levels, early=False, aperture0=0.0, aperture4=0.0):
    """Frame that the logic holds after the given ring clock edges and stop.

    aperture0 and aperture4 place the sampling instants of S0 and S4 after
    their clock edges; early is STOP as captured on EN's rise.
    """
    count, confirmed0 = capture(clk0, t_stop, aperture0)
    edges4, confirmed4 = capture(clk4, t_stop, aperture4)
    return frame_from_counts(count, edges4, levels, confirmed0 and confirmed4 and not early)


def frame_from_counts(count, edges4, levels, hit):
    """Frame from the CLK0 count, the CLK4 edges (only their parity is held, as W) and the sampled levels."""
    n0, n1, n2, n3 = levels
    payload = [1, int(hit), int(count >= lfsr.LENGTH), edges4 % 2]
    state = lfsr.state_after(count)
    payload += [(state >> bit) & 1 for bit in range(8, -1, -1)]
    payload += [n3, n2, n1, n0]
    parity = 1 - sum(payload) % 2
    return payload + [parity]


def frame_bits(t_stop, period, en_fall, aperture0=0.0, aperture4=0.0, levels=None, en_rise=None):
    """Frame for a stop at t_stop in a gate whose ring runs at period, times from the first CLK0 edge.

    levels overrides the sampled N0..N3. A stop at or before en_rise is an early one.
    """
    if levels is None:
        levels = node_levels(t_stop, period)
    early = en_rise is not None and t_stop <= en_rise
    clk0, clk4 = ring_edges(period, en_fall)
    return frame_from_edges(clk0, clk4, t_stop, levels, early, aperture0, aperture4)
