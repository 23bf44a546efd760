import math

from . import lfsr


def node_levels(t, period):
    """Levels of N0..N3 at time t after the first N0 rise; the ring rests at 0101 before it."""
    if t < 0:
        return (0, 1, 0, 1)
    bins = (t % period) / (period / 8)
    return (int(bins < 4), int(not 1 <= bins < 5), int(2 <= bins < 6), int(not 3 <= bins < 7))


def capture(t_stop, period, offset, aperture, en_fall):
    """Edges counted up to the capture (inclusive), and whether a confirming edge followed."""
    edge = max(0, math.floor((t_stop - aperture) / period - offset) + 1)
    capture_time = (edge + offset) * period
    if capture_time >= en_fall:
        edges = max(0, math.ceil(en_fall / period - offset))
        return edges, False
    confirmed = capture_time + period < en_fall
    return edge + 1, confirmed


def frame_bits(t_stop, period, en_fall, aperture0=0.0, aperture4=0.0, levels=None):
    """Frame for a stop at t_stop, times from the first CLK0 edge.

    aperture0 and aperture4 place the sampling instants of S0 and S4 after
    their clock edges. levels overrides the sampled N0..N3.
    """
    count, confirmed0 = capture(t_stop, period, 0.0, aperture0, en_fall)
    edges4, confirmed4 = capture(t_stop, period, 0.5, aperture4, en_fall)
    if levels is None:
        levels = node_levels(t_stop, period)
    n0, n1, n2, n3 = levels

    payload = [1, int(confirmed0 and confirmed4), int(count >= lfsr.LENGTH), edges4 % 2]
    state = lfsr.state_after(count)
    payload += [(state >> bit) & 1 for bit in range(8, -1, -1)]
    payload += [n3, n2, n1, n0]
    parity = 1 - sum(payload) % 2
    return payload + [parity]
