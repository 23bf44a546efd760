#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench                                    # noqa: E402
import post                                                    # noqa: E402
from chrono import model                                       # noqa: E402
from chrono.figures import first_rise_after                    # noqa: E402
from chrono.waves import WaveError, crossings                  # noqa: E402

PLACES = (1.3125, 3.95, 4.05, 7.6875, 10.4375, 15.8125)     # periods from the decoded start of code 0, as in bench conversion
CONVERSIONS = len(PLACES)


def transistor_conversions(folder, vdd):
    """Decoded code and STOP-pin time from EN's rise of each start-up conversion."""
    results = []
    for number in range(1, CONVERSIONS + 1):
        time, n0, en, stop, photon, sdo = post.columns(f"conv_{number}.txt", 5)
        t_en = crossings(time, en, vdd / 2, "rise")
        if len(t_en) != 1:
            raise WaveError(f"conv_{number}.txt: expected one EN rise, found {len(t_en)}")
        t_stop = first_rise_after(time, stop, vdd / 2, t_en[0])
        result = post.read_out(time, en, sdo)
        if result.code is None:
            raise WaveError(f"conv_{number}.txt: the frame has no hit")
        results.append((result.code, t_stop - t_en[0]))
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # MODEL PARAMETERS FROM BLOCK RUNS
    channel, _, _ = model_bench.characterise_channel(folder, vdd)

    # THE SIX CONVERSIONS ON TRANSISTORS
    # Placed as bench conversion places them, from the decoded start of code 0, here on
    # the model's own bins, so that the first run of bench conversion is not repeated.
    targets = [model.place(channel, 8 * position) for position in PLACES]
    (folder / "agreement_stops.spice").write_text(
        "".join(f".csparam target{number}={target:.6e}\n" for number, target in enumerate(targets, start=1)))
    model_bench.simulate(model_bench.prepare(ROOT / "benches/agreement.sp", folder, header, netlist), folder)
    conversions = transistor_conversions(folder, vdd)

    # THE SAME STOPS THROUGH THE MODEL
    figures = {}
    measured, predicted = [], []
    for number, (code, t_stop) in enumerate(conversions, start=1):
        measured.append(code)
        predicted.append(model.code_at(channel, t_stop))
        figures[f"stop_ns_{number}"] = t_stop * 1e9
        figures[f"code_{number}"] = code
        figures[f"model_code_{number}"] = predicted[-1]
    figures["error_lsb"] = model.agreement_lsb(measured, predicted)
    figures["offset_lsb"] = float(np.mean(np.subtract(measured, predicted, dtype=float)))
    figures["cpu_s"] = model_bench.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
