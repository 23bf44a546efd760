from dataclasses import dataclass

from . import lfsr

FRAME_BITS = 18
CODES = 8 * lfsr.LENGTH

# Johnson code (N0, not N1, N2, not N3) of phases 0 to 7
JOHNSON = ((1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1),
           (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1), (0, 0, 0, 0))


class FrameError(ValueError):
    pass


@dataclass(frozen=True)
class Conversion:
    hit: bool
    overflow: bool
    w: int
    lfsr: int
    fine: tuple          # sampled levels of N0, N1, N2, N3
    phase: int
    bubble: bool
    period: int | None   # k, -1 before the range
    code: int | None     # 8 k + phase

    @property
    def before_range(self):
        return self.period == -1


def fine_phase(levels):
    """Phase 0 to 7 from the sampled N0..N3 levels, and whether it was a bubble.

    Every invalid pattern is one bit from two valid codes two phases apart,
    so it is taken as the phase between them.
    """
    n0, n1, n2, n3 = levels
    johnson = (n0, 1 - n1, n2, 1 - n3)
    distance = [sum(a != b for a, b in zip(johnson, code)) for code in JOHNSON]
    if 0 in distance:
        return distance.index(0), False
    nearest = [phase for phase in range(8) if distance[phase] == 1]
    first, second = sorted(nearest)
    if (second - first) % 8 == 2:
        return (first + 1) % 8, True
    return (second + 1) % 8, True


def parse_bits(bits):
    """Accept a string of 0/1 or a sequence of ints, MSB first as shifted out."""
    if isinstance(bits, str):
        bits = bits.strip()
        if set(bits) - {"0", "1"}:
            raise FrameError(f"frame has characters other than 0 and 1: {bits!r}")
        bits = [int(b) for b in bits]
    bits = list(bits)
    if any(b not in (0, 1) for b in bits):
        raise FrameError(f"frame has values other than 0 and 1: {bits}")
    if len(bits) != FRAME_BITS:
        raise FrameError(f"frame has {len(bits)} bits, not {FRAME_BITS}")
    if bits[0] != 1:
        raise FrameError("frame has no start marker")
    if sum(bits) % 2 != 1:
        raise FrameError("frame fails odd parity")
    return bits


def coarse_period(count, w, phase):
    """Period k from the LFSR count c, the CLK4 parity W and the fine phase."""
    if 3 <= phase <= 6:
        return count - 2
    edges4 = count if count % 2 == w else count - 1
    return edges4 - 1 - (1 if phase >= 4 else 0)


def decode(bits):
    bits = parse_bits(bits)
    hit, overflow, w = bits[1], bits[2], bits[3]
    state = int("".join(str(b) for b in bits[4:13]), 2)
    f3, f2, f1, f0 = bits[13:17]
    levels = (f0, f1, f2, f3)
    phase, bubble = fine_phase(levels)
    period = code = None
    if hit:
        count = lfsr.count_of(state) + lfsr.LENGTH * overflow
        period = coarse_period(count, w, phase)
        code = 8 * period + phase
    return Conversion(hit=bool(hit), overflow=bool(overflow), w=w, lfsr=state,
                      fine=levels, phase=phase, bubble=bubble,
                      period=period, code=code)
