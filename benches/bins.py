#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chrono import bins                                       # noqa: E402
from chrono.figures import analysis_seconds                   # noqa: E402

RUN = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])


def main():
    result = bins.measure(RUN, VDD)
    bin_time = result.period / len(bins.EDGES)

    # FLIPS AGAINST THE CROSSINGS
    figures = {f"{name}_ps": offset * 1e12 for name, offset in zip(bins.EDGE_NAMES, result.offsets)}

    # BINS FROM THE SAMPLERS' OWN DECISIONS
    figures.update({f"bin_{number}_ps": width * 1e12 for number, width in enumerate(result.widths)})
    figures["period_ns"] = result.period * 1e9
    figures["bin_error_pct"] = result.bin_error_pct
    figures["split_bins"] = result.split_bins

    # SAMPLER OFFSET AND DELAY
    split = bins.sampler_split(result.offsets)
    for node in range(4):
        common = [offset for (edge_node, _), offset in zip(bins.EDGES, result.offsets) if edge_node == node]
        figures[f"offset_ps_{node}"] = split[node] / 2 * 1e12
        figures[f"offset_mv_{node}"] = split[node] / 2 * result.slews[node] * 1e3
        figures[f"delay_ps_{node}"] = -np.mean(common) * 1e12
        figures[f"slew_mv_per_ps_{node}"] = result.slews[node] * 1e-9

    # METASTABILITY
    figures["tau_ps"] = result.tau * 1e12
    figures["undecided_runs"] = result.undecided_runs
    figures["longest_decision_ps"] = result.longest_decision * 1e12
    figures["window_ps"] = result.window * 1e12

    # DECODED STARTS OF PHASES 3 AND 7, FROM N0'S RISING CROSSING
    figures["phase3_start_ps"] = (result.flips[3] - result.n0_rise) * 1e12
    figures["phase7_start_ps"] = (result.flips[7] - result.n0_rise) * 1e12

    # S0 AND S4, FROM N0'S RISING AND FALLING CROSSINGS
    figures["s0_aperture_bins"] = result.s0_aperture / bin_time
    figures["s4_aperture_bins"] = result.s4_aperture / bin_time

    figures["cpu_s"] = analysis_seconds(RUN / "run.log")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
