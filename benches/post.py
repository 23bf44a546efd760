#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chrono import decoder, lfsr                              # noqa: E402
from chrono.figures import (analysis_seconds, boundary_search, first_rise_after, read_frame,  # noqa: E402
                            rest_errors, ring_figures)
from chrono.waves import (WaveError, conversion_errors, crossings, load_wrdata,  # noqa: E402
                          periods)

RUN = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
LOAD_AFTER_EN = 20e-9     # the decks raise SLOAD 20 ns after EN falls
RING_SETTLED = (33, 160)  # benches ring and conversion stop after 160 periods


def columns(name, count):
    data = load_wrdata(RUN / name)
    if len(data) != count + 1:
        raise WaveError(f"{name}: {len(data) - 1} signals, expected {count}")
    return list(data.values())


def read_out(time, en, sdo):
    t_load = crossings(time, en, VDD / 2, "fall")[-1] + LOAD_AFTER_EN
    return decoder.decode(read_frame(time, sdo, t_load, VDD))


def ring(name, settled_periods=(256, 511)):
    time, n0, en, *lines = columns(name, 5)
    vbn, vbp, vref = lines
    return ring_figures(time, n0, en, VDD, vbn=vbn, vbp=vbp, vref=vref, settled_periods=settled_periods)


def conversion():
    time, n0, en, stop, photon, stopg = columns("conv_0.txt", 5)
    period = ring_figures(time, n0, en, VDD, settled_periods=RING_SETTLED)["period_ns"] * 1e-9
    lsb = period / 8
    t_en = crossings(time, en, VDD / 2, "rise")[0]
    t_first = first_rise_after(time, n0, VDD / 2, t_en)
    t_stop = first_rise_after(time, stop, VDD / 2, t_en)
    stop_lead = first_rise_after(time, stopg, VDD / 2, t_stop) - t_stop

    # DECODED BOUNDARY BEFORE PERIOD 4
    boundary, leads, stops = boundary_search(RUN / "conv_search.txt", VDD)
    stop_offset = np.max(np.abs(t_first + 4 * period - leads - stops))

    codes, times = [], []
    for number in range(1, 7):
        time, n0, en, stop, photon, sdo = columns(f"conv_{number}.txt", 5)
        t_en = crossings(time, en, VDD / 2, "rise")[0]
        t_photon = first_rise_after(time, photon, 0.1, t_en - 20e-9)
        result = read_out(time, en, sdo)
        codes.append(result.code)
        times.append(t_photon - t_en)
        print(f"period_{number} = {result.period}")
        print(f"code_{number} = {result.code}")
    errors = conversion_errors(codes, times, lsb)
    return {"period_ns": period * 1e9, "boundary_lead_ps": boundary * 1e12, "stop_lead_ps": stop_lead * 1e12,
            "search_stop_offset_ps": stop_offset * 1e12, "error_lsb": float(np.max(np.abs(errors)))}


def gate_error(time, n0, en, stop, sdo, t_en):
    """Decoded frame of the gate that EN opened at t_en, against its measured stop time."""
    t_stop = first_rise_after(time, stop, VDD / 2, t_en)
    rises = crossings(time, n0, VDD / 2, "rise")
    rises = rises[(rises > t_en) & (rises < t_stop)]
    if len(rises) < 3:
        raise WaveError(f"{len(rises)} N0 rises before the stop, need 3")
    period = float(np.mean(periods(rises[1:])))
    result = read_out(time, en, sdo)
    if result.code is None:
        raise WaveError("the frame has no hit")
    measured = (t_stop - rises[0]) / (period / 8)
    return {"code": result.code, "period": result.period, "phase": result.phase,
            "stop_code": measured, "error_lsb": abs(result.code + 0.5 - measured)}


def frame():
    time, n0, en, stop, photon, sdo = columns("frame_waves.txt", 5)
    t_en = crossings(time, en, VDD / 2, "rise")[0]
    return gate_error(time, n0, en, stop, sdo, t_en)


def early_stop(time, en, stop, sdo):
    """Decoded frame of a gate that EN opened with STOP already high."""
    t_en = crossings(time, en, VDD / 2, "rise")
    if len(t_en) != 1:
        raise WaveError(f"expected one EN rise, found {len(t_en)}")
    t_stop = crossings(time, stop, VDD / 2, "rise")
    t_stop = t_stop[t_stop < t_en[0]]
    if not len(t_stop) or np.interp(t_en[0], time, stop) < 0.9 * VDD:
        raise WaveError("STOP was not high when EN rose")
    result = read_out(time, en, sdo)
    figures = {"hit": int(result.hit), "overflow": int(result.overflow), "w": result.w,
               "count": lfsr.count_of(result.lfsr), "phase": result.phase,
               "bubble": int(result.bubble), "stop_lead_ns": (t_en[0] - t_stop[-1]) * 1e9}
    if result.hit:
        figures["code"] = result.code
    return figures


def early():
    return early_stop(*columns("early_waves.txt", 3))


def pdcycle():
    time, en, pd, clk0, clk4, *nodes, stop, sdo = columns("pdcycle_waves.txt", 10)
    t_release = crossings(time, pd, VDD / 2, "fall")
    t_en = crossings(time, en, VDD / 2, "rise")
    if len(t_release) != 1 or len(t_en) != 2:
        raise WaveError(f"expected one PD release and two EN rises, found {len(t_release)} and {len(t_en)}")
    edges = sum(np.count_nonzero((rises > t_release[0]) & (rises < t_en[1]))
                for rises in (crossings(time, clk, VDD / 2, "rise") for clk in (clk0, clk4)))
    figures = gate_error(time, nodes[0], en, stop, sdo, t_en[1])
    figures["clock_edges_before_en"] = edges
    figures["rest_errors"] = rest_errors(time, nodes, t_en[1] - 1e-9, VDD)
    figures["node_overshoot_mv"] = (max(float(np.max(node)) for node in nodes) - VDD) * 1e3
    return figures


def main(bench):
    figures = {
        "ring": lambda: ring("ring_waves.txt", RING_SETTLED),
        "startup": lambda: ring("startup_waves.txt"),
        "conversion": conversion,
        "frame": frame,
        "early": early,
        "pdcycle": pdcycle,
        "cpu": dict,
    }[bench]()
    figures["cpu_s"] = analysis_seconds(RUN / "run.log")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1])
