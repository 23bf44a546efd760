import math
import random
import re
from dataclasses import dataclass

from . import decoder, logic_model
from .logic_model import REST_LEVELS

# GATE TIMING, PS
PD_TO_EN = 300_000
REC_END = 20_000          # REC clears the quench, so STOP falls
RING_START = 350          # EN's rise to the first CLK0 edge
SAMPLER_DELAY = 100       # STOP to F
LOAD_AFTER_EN = 20_000
READ_OUT = 200_000        # SLOAD and 18 SCLK cycles at 10 ns, with room
PD_GAP = 100_000



class VectorError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    """One gate, times in ps after the first CLK0 edge."""
    name: str
    period: int
    en_fall: int
    stop: int | None = None        # None for a gate without a photon
    levels: tuple | None = None    # sampled N0..N3, from the ring when None
    pd_at: int | None = None       # PD raised inside the gate, so the frame reads all zeros
    reads: int = 1


def clock_events(period, en_fall):
    """(time, CLK0 level) from the model's rising edges of CLK0 and CLK4."""
    if (2 * en_fall) % period == 0:
        raise VectorError(f"EN falls on a clock edge at {en_fall} ps (period {period}), a race")
    clk0, clk4 = logic_model.ring_edges(period, en_fall)
    events = sorted([(edge, 1) for edge in clk0] + [(edge, 0) for edge in clk4])
    for index, (time, level) in enumerate(events):
        if time != int(time):
            raise VectorError(f"clock edge at {time} ps is not a whole ps; use an even period")
        if level != 1 - index % 2:
            raise VectorError(f"CLK0 and CLK4 do not alternate at {time} ps (period {period}, EN falls at {en_fall})")
        if index and time <= events[index - 1][0]:
            raise VectorError(f"two clock edges at {time} ps")
    if len(events) % 2:
        raise VectorError(f"CLK0 is left high after EN falls at {en_fall} ps (period {period})")
    return [(int(time), level) for time, level in events]


def expected_frame(gate):
    if gate.pd_at is not None:
        return [0] * decoder.FRAME_BITS
    if gate.stop is None:
        return logic_model.frame_bits(math.inf, gate.period, gate.en_fall, levels=gate.levels or REST_LEVELS)
    return logic_model.frame_bits(gate.stop, gate.period, gate.en_fall, levels=gate.levels, en_rise=-RING_START)


def check_gate(gate):
    """Refuse a gate whose stop ties with an edge that samples it, or that breaks the frame's timing."""
    if gate.stop is not None:
        edges = [time for time, _ in clock_events(gate.period, gate.en_fall)] + [-RING_START]
        nearest = min(abs(gate.stop - edge) for edge in edges)
        if nearest < 1:
            raise VectorError(f"{gate.name}: STOP at {gate.stop} ps ties with a clock or EN edge")
        if gate.stop <= REC_END - PD_TO_EN - RING_START:
            raise VectorError(f"{gate.name}: STOP at {gate.stop} ps comes before REC ends")
    if gate.pd_at is not None and not -RING_START < gate.pd_at < gate.en_fall:
        raise VectorError(f"{gate.name}: PD must rise inside the gate")
    if gate.en_fall <= 0:
        raise VectorError(f"{gate.name}: EN falls before the first CLK0 edge")


def gate_events(gate, start):
    """Events of one gate whose PD falls at start (absolute ps), and the time the next may start."""
    check_gate(gate)
    origin = start + PD_TO_EN + RING_START
    events = [(start, "pd", "0"), (start + REC_END, "stop", "0"),
              (start + REC_END, "fine", "%x" % levels_code(REST_LEVELS)),
              (origin - RING_START, "en", "1")]
    events += [(origin + time, "clk", str(level)) for time, level in clock_events(gate.period, gate.en_fall)]
    events.append((origin + gate.en_fall, "en", "0"))
    if gate.stop is not None:
        levels = gate.levels or logic_model.node_levels(gate.stop, gate.period)
        events += [(origin + gate.stop, "stop", "1"),
                   (origin + gate.stop + SAMPLER_DELAY, "fine", "%x" % levels_code(levels))]
    if gate.pd_at is not None:
        events.append((origin + gate.pd_at, "pd", "1"))

    frame = "".join(str(bit) for bit in expected_frame(gate))
    read_at = origin + gate.en_fall + LOAD_AFTER_EN
    for read in range(gate.reads):
        events.append((read_at + read * READ_OUT, "frame", f"{frame} {gate.name}"))
    end = read_at + gate.reads * READ_OUT
    if gate.pd_at is None:
        events.append((end, "pd", "1"))
    return sorted(events, key=lambda event: event[0]), end + PD_GAP


def levels_code(levels):
    """F[3:0] as one hex digit, F[k] the sampled level of N[k]."""
    n0, n1, n2, n3 = levels
    return n3 << 3 | n2 << 2 | n1 << 1 | n0


def write_vectors(path, gates):
    """Vector file of the RTL testbench: one event a line, time in ps, then signal and value."""
    time = 1000
    lines = [f"{time} pd 1"]
    time += PD_GAP
    for gate in gates:
        events, time = gate_events(gate, time)
        lines += [f"{at} {signal} {value}" for at, signal, value in events]
    path.write_text("\n".join(lines) + "\n")
    return sum(gate.reads for gate in gates)


def parse_summary(text, frames):
    """Failures counted by the testbench, which must have checked exactly the frames written."""
    if "VECTOR ERROR" in text:
        raise VectorError("the testbench refused its vector file")
    found = re.findall(r"^SUMMARY frames (\d+) failures (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise VectorError("the testbench printed no summary")
    checked, failures = (int(number) for number in found[0])
    if checked != frames:
        raise VectorError(f"the testbench checked {checked} frames of {frames}")
    return failures


def parse_reset(text, least_samples):
    found = re.findall(r"^RESET samples (\d+) unknowns (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise VectorError("the reset test printed no summary")
    samples, unknowns = (int(number) for number in found[0])
    if samples < least_samples:
        raise VectorError(f"the reset test took {samples} samples, fewer than {least_samples}")
    return unknowns


# GATES
def every_phase():
    period = 2500
    return [Gate(f"phase_k{k}_p{phase}", period, 404 * period + 300, k * period + (2 * phase + 1) * period // 16)
            for k in (0, 1, 2, 3, 7, 100, 254, 255, 401) for phase in range(8)]


def coarse_boundaries():
    """Stops 1 ps and 0.3 bin either side of CLK0 and CLK4 edges."""
    period = 2400
    gates = []
    for k in (1, 4, 5, 100, 400):
        for edge, name in ((k * period, "clk0"), (k * period + period // 2, "clk4")):
            for offset in (-90, -1, 1, 90):
                gates.append(Gate(f"boundary_{name}_k{k}_{offset:+d}ps", period, 421 * period + 700, edge + offset))
    return gates


def overflow():
    """Counts past 511 in the longest gate at the shortest period."""
    period = 1958
    en_fall = 2_000_000 - 1000
    return [Gate(f"overflow_k{k}_p{phase}", period, en_fall, k * period + (2 * phase + 1) * period // 16)
            for k in (508, 509, 510, 511, 512, 700, 1017, 1018, 1019) for phase in (0, 3, 4, 7)]


def gate_end():
    """EN cut 1 ps after every sixteenth of a period, the first of them leaving a 1 ps CLK0 runt.

    The ps keeps EN's fall off the ring's own edges, where the circuit would race.
    """
    period = 2560
    gates = []
    for cut in [step * period // 16 + 1 for step in range(16)]:
        en_fall = 404 * period + cut
        for quarter in range(0, 96, 2):
            stop = en_fall - 3 * period + (2 * quarter + 1) * period // 64
            gates.append(Gate(f"cut{cut}_q{quarter}", period, en_fall, stop))
    return gates


def early_stops():
    """STOP high when EN rises reads no hit; STOP between EN and the first CLK0 edge is before the range."""
    period = 2500
    en_fall = 404 * period + 300
    stops = {"dark_250ns": -250_000, "dark_20ns": -20_000, "early_1ps": -RING_START - 1,
             "after_en_1ps": -RING_START + 1, "before_clk0_1ps": -1, "after_clk0_1ps": 1}
    return [Gate(f"early_{name}", period, en_fall, stop) for name, stop in stops.items()]


def no_photon():
    return [Gate(f"nostop_{en_fall // 1000}ns", period, en_fall)
            for period, en_fall in ((2500, 1_010_300), (2500, 1_277_700), (1958, 1_999_000), (3200, 1_999_000))]


def fine_codes():
    """Every F pattern, bubbles included, is passed to the frame as sampled."""
    period = 2500
    return [Gate(f"fine_{code:x}", period, 404 * period + 300, 50 * period + 700,
                 levels=tuple((code >> bit) & 1 for bit in range(4)))
            for code in range(16)]


def power_down():
    """PD raised inside a gate resets the logic, and SLOAD under PD loads nothing."""
    period = 2500
    en_fall = 404 * period + 300
    gates = [Gate("pd_before_stop", period, en_fall, 200 * period + 300, pd_at=100 * period + 600),
             Gate("pd_after_stop", period, en_fall, 100 * period + 300, pd_at=200 * period + 600),
             Gate("pd_at_first_edge", period, en_fall, 10 * period + 300, pd_at=-100)]
    gates.append(Gate("after_pd", period, en_fall, 3 * period + 1500, reads=2))
    return gates


def random_gates(count=150, seed=7):
    generator = random.Random(seed)
    gates = []
    while len(gates) < count:
        period = 2 * generator.randint(979, 1600)
        en_fall = generator.randint(1_010_000, 1_999_000) - RING_START
        stop = generator.randint(-RING_START // 2, en_fall - 1)
        gate = Gate(f"random_{len(gates)}", period, en_fall, stop)
        try:
            check_gate(gate)
        except VectorError:
            continue
        gates.append(gate)
    return gates


def all_gates():
    return (every_phase() + coarse_boundaries() + overflow() + gate_end() + early_stops()
            + no_photon() + fine_codes() + power_down() + random_gates())
