#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chrono import bins                                       # noqa: E402
from chrono.figures import analysis_seconds                   # noqa: E402
from chrono.waves import WaveError, load_wrdata               # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
NODES = [f"v(xcore.n{node})" for node in range(4)]


def main():
    free = load_wrdata(RUN / "bins_free.txt")
    missing = [name for name in NODES + ["v(vref)"] if name not in free]
    if missing:
        raise WaveError(f"bins_free.txt lacks {missing}")
    time, vref = free["time"], free["v(vref)"]
    nodes = [free[name] for name in NODES]
    centres, next_rise = bins.node_crossings(time, nodes, vref)
    period = next_rise - centres[0]

    # FLIPS AGAINST THE CROSSINGS
    search = bins.read_search(RUN / "bins_search.txt")
    flips = np.array([bins.flip_time(search[number + 1], after, VDD)
                      for number, (node, after) in enumerate(bins.EDGES)])
    offsets = flips - centres
    figures = {f"{name}_ps": offset * 1e12 for name, offset in zip(bins.EDGE_NAMES, offsets)}

    # BINS FROM THE SAMPLERS' OWN DECISIONS
    widths = bins.bin_widths(flips, period)
    figures.update({f"bin_{number}_ps": width * 1e12 for number, width in enumerate(widths)})
    figures["period_ns"] = period * 1e9
    figures["bin_error_pct"] = bins.bin_error_pct(widths, period)
    figures["split_bins"] = bins.split_bins(offsets, period)

    # SAMPLER OFFSET AND DELAY
    split = bins.sampler_split(offsets)
    for node in range(4):
        rise = centres[bins.EDGES.index((node, 1))]
        fall = centres[bins.EDGES.index((node, 0))]
        slew = (abs(bins.slew_at(time, nodes[node] - vref, rise))
                + abs(bins.slew_at(time, nodes[node] - vref, fall))) / 2
        common = [offset for (edge_node, _), offset in zip(bins.EDGES, offsets) if edge_node == node]
        figures[f"offset_ps_{node}"] = split[node] / 2 * 1e12
        figures[f"offset_mv_{node}"] = split[node] / 2 * slew * 1e3
        figures[f"delay_ps_{node}"] = -np.mean(common) * 1e12
        figures[f"slew_mv_per_ps_{node}"] = slew * 1e-9

    # METASTABILITY
    taus = []
    for number in range(len(bins.EDGES)):
        rows = np.asarray(search[number + 1])
        decision = rows[:, 2] - rows[:, 3]
        taus.append(bins.regeneration_tau(rows[:, 3], decision, flips[number]))
    figures["tau_ps"] = max(taus) * 1e12

    # DECODED STARTS OF PHASES 3 AND 7, FROM N0'S RISING CROSSING
    figures["phase3_start_ps"] = (flips[3] - centres[0]) * 1e12
    figures["phase7_start_ps"] = (flips[7] - centres[0]) * 1e12

    figures["cpu_s"] = analysis_seconds(RUN / "run.log")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
