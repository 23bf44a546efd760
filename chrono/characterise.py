import re

import numpy as np

from .waves import WaveError, crossings, periods

MEASURED_PERIODS = 80     # periods after EN taken from the trajectory run
SETTLED_FROM = 41         # mean of periods 41..80 is the settled period
EDGES_PER_PERIOD = 8
NOISE_CORNER = 1e6        # below it, noise is a period error for the whole gate
NOISE_LOW = 1e3           # the frame rate
NOISE_HIGH = 1e11


def trajectory(time, n0, vref, en, vdd, count=MEASURED_PERIODS):
    """First N0 rise after EN and periods 1..count, from N0's VREF crossings.

    Times are from EN's rising crossing of VDD/2, so they are STOP-pin times of a gate.
    """
    t_en = crossings(time, en, vdd / 2, "rise")
    if len(t_en) != 1:
        raise WaveError(f"expected one EN rise, found {len(t_en)}")
    rises = crossings(time, n0 - vref, 0.0, "rise")
    rises = rises[rises > t_en[0]]
    if len(rises) < count + 1:
        raise WaveError(f"{len(rises)} N0 rises after EN, need {count + 1}")
    period_list = periods(rises[:count + 1])
    settled = float(np.mean(period_list[SETTLED_FROM - 1:]))
    return float(rises[0] - t_en[0]), period_list, settled


def load_spectrum(path):
    """Frequency and noise density (per root hertz) of a wrdata file of onoise_spectrum."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 10:
        raise WaveError(f"{path}: {data.shape} values, expected two columns")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise WaveError(f"{path}: frequencies out of order or a negative or missing density")
    return frequency, density


def band_rms(frequency, density, low, high):
    """sqrt( integral of density^2 df from low to high ), trapezoids in log frequency."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise WaveError(f"band {low:g} to {high:g} Hz outside the spectrum")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(np.sqrt(np.trapezoid(power * grid, np.log(grid))))


def edge_jitter(stage, slew):
    """rms time error of one edge: stage output noise above the corner over the node slew."""
    frequency, density = stage
    return band_rms(frequency, density, NOISE_CORNER, NOISE_HIGH) / slew


def walk_per_period(stage, slew):
    """Random-walk jitter of one period, the eight edges taken as independent."""
    return np.sqrt(EDGES_PER_PERIOD) * edge_jitter(stage, slew)


def period_error(n_current, p_current, i_n, i_p, period):
    """rms period error from starving-current noise between the frame rate and the corner.

    Falling edges take half the period on the NMOS current and rising edges half on the
    PMOS one, and the bias lines move every stage together, so the two add linearly:
    dT = T (dIn/In + dIp/Ip) / 2.
    """
    relative_n = band_rms(*n_current, NOISE_LOW, NOISE_CORNER) / i_n
    relative_p = band_rms(*p_current, NOISE_LOW, NOISE_CORNER) / i_p
    return period * (relative_n + relative_p) / 2


def resistor_noise(path, block="xbias"):
    """rms share of the block's resistors in an integrated noise listing (ngspice noise2 plot).

    Lines read "onoise_total_r.xbias.xrdn1.x0.rbody = 1.9e-06"; the _thermal and _1overf
    parts repeat the same power, so only the whole share of each resistor is summed.
    """
    pattern = re.compile(rf"^onoise_total_r\.{block}\.(\S+?)\s*=\s*(\S+)\s*$", re.IGNORECASE)
    shares = []
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match and not match.group(1).endswith(("_thermal", "_1overf")):
                try:
                    shares.append(float(match.group(2)))
                except ValueError:
                    raise WaveError(f"{path}: cannot read {line.strip()!r}") from None
    if not shares:
        raise WaveError(f"{path}: no resistor of {block} in the noise listing")
    total = float(np.sqrt(np.sum(np.square(shares))))
    if not total > 0:
        raise WaveError(f"{path}: the resistors of {block} make no noise")
    return total
