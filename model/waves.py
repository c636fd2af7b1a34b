import re

import numpy as np

NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureFailed(Exception):
    pass


# READING

def load(path, columns):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureFailed(f"{path.name} holds no waveform")
    names = lines[0].split()
    if names[0] != "time" or any(name not in names for name in columns):
        raise MeasureFailed(f"{path.name} lacks a column of {', '.join(columns)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureFailed(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasureFailed(f"{path.name} has a garbled row")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureFailed(f"{path.name} has time running backwards")
    return {name: data[:, names.index(name)] for name in ["time", *columns]}


def printed(log, names):
    """The values that a run printed as 'name = number', once each."""
    found = {}
    for name in names:
        values = re.findall(rf"(?mi)^\s*{name}\s*=\s*({NUMBER})\s*$", log)
        if len(values) != 1:
            raise MeasureFailed(f"expected one {name}, found {len(values)}")
        found[name] = float(values[0])
    return found


def table(log, names):
    """The rows of an ngspice 'print' table (index followed by the named columns)."""
    rows = []
    pattern = re.compile(rf"^\d+\s+({NUMBER})" + rf"\s+({NUMBER})" * (len(names) - 1) + r"\s*$")
    header = re.compile(r"^Index\s+" + r"\s+".join(names) + r"\s*$", re.I)
    seen = False
    for line in log.splitlines():
        if header.match(line.strip()):
            seen = True
        elif seen and (match := pattern.match(line.strip())):
            rows.append([float(word) for word in match.groups()])
    if not seen or len(rows) < 2:
        raise MeasureFailed(f"no table of {', '.join(names)}")
    return np.array(rows)


def check_log(log):
    """Raise on any line of an ngspice log that voids the run."""
    for line in log.splitlines():
        if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b", line) or "failed!" in line or "Timestep too small" in line \
                or "simulation(s) aborted" in line:
            raise MeasureFailed(line.strip())


# WAVEFORM MEASURES

def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureFailed(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, time, wave))


def integral(time, wave, start, end):
    """Trapezoidal integral from start to end, as ngspice's integ."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureFailed(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[value_at(time, wave, start)], wave[inside], [value_at(time, wave, end)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def mean(time, wave, start, end):
    return integral(time, wave, start, end) / (end - start)


def slope(time, wave, start, end):
    return (value_at(time, wave, end) - value_at(time, wave, start)) / (end - start)


def crossing(time, wave, level, after, falling):
    """First time after 'after' that the wave passes level in the given direction."""
    above = wave > level
    edges = np.nonzero((above[:-1] & ~above[1:]) if falling else (~above[:-1] & above[1:]))[0]
    edges = edges[time[edges + 1] > after]
    if not len(edges):
        raise MeasureFailed(f"no {'falling' if falling else 'rising'} crossing of {level:.4g} after {after:.4g} s")
    k = edges[0]
    return float(np.interp(level, sorted([wave[k], wave[k + 1]]),
                           [time[k], time[k + 1]] if wave[k] < wave[k + 1] else [time[k + 1], time[k]]))


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not len(values):
        raise MeasureFailed("nothing to pick from")
    return float(values[np.argmax(np.abs(values))])


def band_rms(frequency, density, low, high):
    """RMS of a spectral density (per root hertz) from low to high, by trapezoids in log frequency."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureFailed(f"band {low:.3g} to {high:.3g} Hz lies outside the spectrum")
    grid = np.geomspace(low, high, 400)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2))


# SHORT PULSE

def short_pulse(waves, timing, vdd):
    """Parameters of one short pulse of the drawn core, in the units that their names give.

    timing holds the deck's t_hold, t_cath, tc, t_anod, t_step and t_end in seconds and
    ripple_step in volts. Currents are positive out of the channel, so the cathodic one is
    negative.
    """
    time, current = waves["time"], waves["i(vamm)"]
    vx, vh, total = waves["v(xcore.vx)"], waves["v(xcore.vh)"], waves["v(xcore.sum)"]
    stop = waves["v(stop)"]
    held = vx - total  # integrating capacitor
    hold, cath, width, anod = timing["t_hold"], timing["t_cath"], timing["tc"], timing["t_anod"]
    step, end = timing["t_step"], timing["t_end"]
    before_cath, before_anod = cath - 20e-9, anod - 20e-9

    # SETTLED CURRENTS AND REPLICA SLOPES
    # Late in each phase, after the legs' turn-on transient has died away
    cath_window = (cath + 0.6 * width, cath + 0.95 * width)
    anod_window = (anod + 0.5 * width, anod + 0.85 * width)
    cath_current = -mean(time, current, *cath_window)
    anod_current = mean(time, current, *anod_window)
    cath_slope = slope(time, held, *cath_window)
    anod_slope = -slope(time, held, *anod_window)
    if min(cath_current, anod_current, cath_slope, anod_slope) <= 0:
        raise MeasureFailed("a phase carried no current or its replica did not integrate")

    # CROSSING AND STOP
    gap = vx - vh
    cross = crossing(time, gap, 0.0, anod, falling=True)
    decision = crossing(time, stop, vdd / 2, anod, falling=False)
    half = crossing(time, current, anod_current / 2, decision, falling=True)
    if not cross < decision < step - 0.2e-6:
        raise MeasureFailed("the comparator did not stop the anodic phase in its window")

    stored = value_at(time, vh - vx, hold - 20e-9)
    held_level = value_at(time, vh - vx, before_cath)
    hold_start = value_at(time, vh - total, before_cath)
    hold_cross = value_at(time, vh - total, cross)

    disturbance = gap[(time >= step) & (time <= end)] - value_at(time, gap, step)
    return {
        "cath_current_ma": cath_current * 1e3,
        "anod_current_ma": anod_current * 1e3,
        "kn_cint_pc_per_mv": cath_current / cath_slope * 1e9,
        "kp_cint_pc_per_mv": anod_current / anod_slope * 1e9,
        "cath_charge_nc": -integral(time, current, hold, anod) * 1e9,
        "cath_swing_mv": (value_at(time, held, before_anod) - value_at(time, held, before_cath)) * 1e3,
        "anod_pre_charge_nc": integral(time, current, anod, cross) * 1e9,
        "anod_pre_swing_mv": (value_at(time, held, before_anod) - value_at(time, held, cross)) * 1e3,
        "after_cross_pc": integral(time, current, cross, step) * 1e12,
        "decision_ns": (decision - cross) * 1e9,
        "cross_to_half_ns": (half - cross) * 1e9,
        "stored_mv": stored * 1e3,
        "pedestal_mv": (held_level - stored) * 1e3,
        "drift_mv": (hold_cross - hold_start) * 1e3,
        "sum_shift_mv": (value_at(time, total, cross) - value_at(time, total, before_cath)) * 1e3,
        "ripple_coupling": largest(disturbance) / timing["ripple_step"],
    }
