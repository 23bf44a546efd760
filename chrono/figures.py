from pathlib import Path

import numpy as np

from . import decoder
from .logic_model import REST_LEVELS
from .waves import (WaveError, crossings, drift_integral, periods, sample_bits, settled_period,
                    worst_period_error)

FRAME_BITS = decoder.FRAME_BITS
SCLK_PERIOD = 10e-9


def ring_figures(time, n0, en, vdd, vbn=None, vbp=None, vref=None, settled_periods=(256, 511)):
    """Period figures of a ring started by EN, with bias-line deviations over periods 2 to 7.

    The settled period is the mean over settled_periods (counted from 1), and the period
    error and drift are judged from period 2 to the last of them.
    """
    first, last = settled_periods
    t_en = crossings(time, en, vdd / 2, "rise")
    if len(t_en) != 1:
        raise WaveError(f"expected one EN rise, found {len(t_en)}")
    rises = crossings(time, n0, vdd / 2, "rise")
    rises = rises[rises > t_en[0]]
    period_list = periods(rises)
    settled = settled_period(period_list, first, last)
    error, worst = worst_period_error(period_list, settled, 2, last)
    drift, drift_worst = drift_integral(period_list, settled, 2, last)
    result = {
        "period_ns": settled * 1e9,
        "lsb_ps": settled / 8 * 1e12,
        "range_us": 511 * settled * 1e6,
        "period_error_pct": error,
        "worst_period": worst,
        "drift_lsb": drift,
        "drift_period": drift_worst,
        "first_edge_ns": (rises[0] - t_en[0]) * 1e9,
    }
    if vref is not None:
        result["vref_error_mv"] = (np.interp(t_en[0], time, vref) - vdd / 2) * 1e3
    for name, line in (("vbn", vbn), ("vbp", vbp)):
        if line is not None:
            result[f"{name}_dev_mv"] = line_deviation(time, line, rises, late=settled_periods) * 1e3
    return result


def period_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise WaveError(f"too few points between {start} and {stop}")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def line_deviation(time, line, rises, early=(2, 7), late=(256, 511)):
    """Worst period-mean deviation of a bias line over the early periods from its late mean."""
    settled = period_mean(time, line, rises[late[0] - 1], rises[late[1]])
    means = [period_mean(time, line, rises[k - 1], rises[k]) for k in range(early[0], early[1] + 1)]
    return float(np.max(np.abs(np.asarray(means) - settled)))




def rest_errors(time, nodes, instant, vdd, margin=0.1):
    """How many of N0..N3 are not within margin x VDD of their rest rail at the instant."""
    if len(nodes) != len(REST_LEVELS):
        raise WaveError(f"{len(nodes)} nodes, expected {len(REST_LEVELS)}")
    if not time[0] <= instant <= time[-1]:
        raise WaveError(f"{instant} lies outside the run")
    levels = [float(np.interp(instant, time, node)) for node in nodes]
    return sum(abs(level - rest * vdd) > margin * vdd for level, rest in zip(levels, REST_LEVELS))


def read_frame(time, sdo, t_load, vdd):
    """The 18 bits shifted out after the SLOAD edge at t_load, sampled mid-cycle."""
    instants = t_load + SCLK_PERIOD / 2 + SCLK_PERIOD * np.arange(FRAME_BITS)
    if instants[-1] > time[-1]:
        raise WaveError("the run ends before the frame is read")
    return sample_bits(time, sdo, instants, vdd)


def first_rise_after(time, value, level, after):
    rises = crossings(time, value, level, "rise")
    rises = rises[rises > after]
    if not len(rises):
        raise WaveError(f"no rise above {level} V after {after * 1e9:.1f} ns")
    return float(rises[0])


def analysis_seconds(run_log):
    """ngspice's analysis time, summed over the 'rusage time' lines that follow each reset run."""
    times = [float(line.split("=")[1]) for line in open(run_log)
             if line.startswith("Total analysis time (seconds)")]
    if not times:
        raise WaveError(f"{run_log}: no analysis time; the deck must end each run with 'rusage time'")
    return sum(times)


SEARCH_COLUMNS = ["run", "lead_s", "stop_s", "f0_v"]


def boundary_search(path, vdd, margin=0.6):
    """Decoded boundary lead from the log of a bisection of STOP's lead before an N0 rise.

    F0 high at the end of a run means STOP came after the flip (late), low means early.
    A level within margin x VDD/2 of mid-rail marks a run at the flip, which must be the
    last. The log ends with the lead the deck went on with, which must match. Returns
    that lead with the leads and STOP times of the runs.
    """
    if not Path(path).is_file():
        raise WaveError(f"{path}: missing, the boundary search did not run")
    lines = [line.split() for line in open(path) if line.strip()]
    if not lines or lines[0] != SEARCH_COLUMNS:
        raise WaveError(f"{path}: the first line must be '{' '.join(SEARCH_COLUMNS)}'")
    if len(lines) < 3 or len(lines[-1]) != 2 or lines[-1][0] != "boundary":
        raise WaveError(f"{path}: no run, or no 'boundary' line at the end")

    # RUNS
    rows = []
    for number, fields in enumerate(lines[1:-1], start=1):
        if len(fields) != len(SEARCH_COLUMNS) or fields[0] != str(number):
            raise WaveError(f"{path}: run {number} reads '{' '.join(fields)}'")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError as error:
            raise WaveError(f"{path}: run {number}: {error}") from None
    try:
        placed = float(lines[-1][1])
    except ValueError as error:
        raise WaveError(f"{path}: boundary: {error}") from None
    leads, stops, levels = np.array(rows).T

    # DECISIONS
    late = levels > (1 + margin) * vdd / 2
    early = levels < (1 - margin) * vdd / 2
    undecided = ~(late | early)
    if np.any(undecided[:-1]):
        raise WaveError(f"{path}: an undecided run before the last")
    if np.any(late) and np.any(early) and leads[late].max() >= leads[early].min():
        raise WaveError(f"{path}: a late run leads an early one")
    if undecided[-1]:
        boundary = leads[-1]
        if np.any(late & (leads >= boundary)) or np.any(early & (leads <= boundary)):
            raise WaveError(f"{path}: the undecided run lies outside its decided runs")
    elif not np.any(late) or not np.any(early):
        raise WaveError(f"{path}: the search saw no {'early' if np.any(late) else 'late'} run, "
                        "so the flip lies outside its bracket")
    else:
        boundary = (leads[late].max() + leads[early].min()) / 2
    if abs(placed - boundary) > 1e-14:
        raise WaveError(f"{path}: the deck placed from {placed * 1e12:.2f} ps, "
                        f"the runs give {boundary * 1e12:.2f} ps")
    return float(boundary), leads, stops
