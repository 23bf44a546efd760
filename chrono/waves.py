import numpy as np


class WaveError(ValueError):
    pass


def load_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from None
    if not header or not rows:
        raise WaveError(f"{path}: no data")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, by linear interpolation."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(rise_times):
    """Period k (from 1) is rise k to rise k + 1."""
    return np.diff(np.asarray(rise_times))


def settled_period(period_list, first=256, last=511):
    """Mean of periods first..last, counted from 1."""
    if len(period_list) < last:
        raise WaveError(f"{len(period_list)} periods, need {last}")
    return float(np.mean(period_list[first - 1:last]))


def worst_period_error(period_list, settled, first=2, last=511):
    """Worst |T_k - T| / T in percent over periods first..last, and its k."""
    if len(period_list) < last:
        raise WaveError(f"{len(period_list)} periods, need {last}")
    error = np.abs(np.asarray(period_list[first - 1:last]) - settled) / settled * 100
    worst = int(np.argmax(error))
    return float(error[worst]), worst + first


def drift_integral(period_list, settled, first=2, last=511):
    """Worst accumulated time error from period first on against the settled period, in LSB (T/8)."""
    if len(period_list) < last:
        raise WaveError(f"{len(period_list)} periods, need {last}")
    error = np.cumsum(np.asarray(period_list[first - 1:last]) - settled) / (settled / 8)
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), worst + first


def sample_bits(time, value, instants, vdd):
    """Logic levels of value at the given instants; a level near mid-rail is an error."""
    levels = np.interp(instants, time, value)
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise WaveError(f"undecided level in {np.round(levels, 3).tolist()}")
    return [int(level > vdd / 2) for level in levels]


def conversion_errors(codes, times, lsb):
    """Code error in LSB against time/LSB, after removing the mean of all."""
    if len(codes) != len(times) or not codes:
        raise WaveError("codes and times must be equal, non-empty lists")
    if any(code is None for code in codes):
        raise WaveError("a conversion gave no code")
    error = np.asarray(codes, dtype=float) + 0.5 - np.asarray(times) / lsb
    return error - error.mean()
