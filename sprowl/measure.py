"""Figures from the benches' waveforms: thresholds, early output, edges, settled shares, currents."""

import math

import numpy as np

# Edge detection on power-good, as fractions of the instantaneous supply
RISE_FRACTION = 0.7
FALL_FRACTION = 0.3
SETTLED_FRACTION = 0.9
HALF = 0.5
VDD_COUNT_MIN = 0.3

# Early-output window
EARLY_FRACTION = 0.94
LOW_FRACTION = 0.1
LOW_FLOOR = 0.1

# Supply levels between which a ramp's rate is taken
RATE_FROM = 0.2
RATE_TO = 0.6


class MeasureError(Exception):
    pass


def read_table(path, columns=None, stop=None, step=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    With stop given, the first column (time, or v-sweep for a dc sweep) must reach stop less at
    most one output step, so that a run cut short fails here.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name: data[:, index] for index, name in enumerate(header)}
    require(table, path, columns or [])
    if stop is not None:
        check_stop(path, data[:, 0], stop, step)
    return table


def require(table, path, columns):
    for name in columns:
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")


def check_stop(path, scale, stop, step):
    """Fail unless the scale reaches stop, less at most one output step."""
    if step is None or step <= 0:
        raise MeasureError(f"{path}: the stop check needs a positive output step")
    last = float(scale[-1])
    if stop - last > step * (1 + 1e-6):
        raise MeasureError(f"{path}: ends at {last:.6g}, expected {stop:.6g}")


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)):
        raise MeasureError("a time value is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal value is not finite")
        arrays.append(signal)
    return [time] + arrays


def _interpolate(x0, x1, y0, y1, y):
    if y1 == y0:
        return x0
    return x0 + (x1 - x0) * (y - y0) / (y1 - y0)


def _edges(time, vdd, pg):
    """Edge list and whether pg ends settled above 0.9 vdd(t)."""
    time, vdd, pg = _check(time, vdd, pg)
    edges = []
    high = False
    settled = False
    for t, supply, output in zip(time, vdd, pg):
        if supply < VDD_COUNT_MIN:
            continue
        if not high:
            if output > RISE_FRACTION * supply:
                high = True
                settled = output > SETTLED_FRACTION * supply
                edges.append((t, +1))
        else:
            if output < FALL_FRACTION * supply or (settled and output < SETTLED_FRACTION * supply):
                high = False
                settled = False
                edges.append((t, -1))
            elif output > SETTLED_FRACTION * supply:
                settled = True

    # a last rise that never settles is no edge, so a half-open pg shows as too few edges
    if high and not settled:
        edges.pop()
    return edges, high and settled


def transitions(time, vdd, pg):
    """Power-good transitions across half supply, with hysteresis.

    A rising transition is counted when pg goes above 0.7 vdd(t), a falling one when it goes below
    0.3 vdd(t). Once pg has settled above 0.9 vdd(t), a dip below 0.9 vdd(t) counts as a falling
    transition too, so that a release that sags and recovers is not taken for one clean edge. A
    rise at the end of the run that never settles above 0.9 vdd(t) is not counted. Nothing is
    counted while vdd(t) is below 0.3 V, where pg may sit at tens of millivolts.
    Returns the list of (time, direction) with direction +1 or -1.
    """
    return _edges(time, vdd, pg)[0]


def release(time, vdd, pg):
    """Time and supply of the last rising crossing of vdd(t)/2 by pg.

    None unless pg ends settled above 0.9 vdd(t).
    """
    time, vdd, pg = _check(time, vdd, pg)
    if not _edges(time, vdd, pg)[1]:
        return None
    above = pg > HALF * vdd
    low = np.nonzero(~above)[0]
    if len(low) == 0:
        raise MeasureError("pg is above half supply from the first point")
    index = low[-1]
    d0 = pg[index] - HALF * vdd[index]
    d1 = pg[index + 1] - HALF * vdd[index + 1]
    t = _interpolate(time[index], time[index + 1], d0, d1, 0.0)
    supply = float(np.interp(t, time, vdd))
    return t, supply


def edge_start(time, vdd, pg, before):
    """Time at which the final rising edge before `before` begins.

    The final edge leaves the low band (pg at or below 0.1 vdd(t) or 100 mV, whichever is higher)
    at the last low sample before `before`. It begins at the foot of the rise through that sample,
    the nearest earlier sample below which pg does not rise.
    """
    time, vdd, pg = _check(time, vdd, pg)
    low = (pg <= np.maximum(LOW_FRACTION * vdd, LOW_FLOOR)) & (time < before)
    found = np.nonzero(low)[0]
    if len(found) == 0:
        raise MeasureError("pg is never low before its release")

    # walk down the edge, or its own lower part would count as early output
    index = found[-1]
    while index > 0 and pg[index - 1] < pg[index]:
        index -= 1
    return float(time[index])


def early_output(time, vdd, pg, nominal):
    """Highest pg from the start until the selected threshold.

    The window ends when vdd first reaches 0.94 of the nominal threshold, or where the final
    rising edge begins if that is later. With no release the whole waveform is the window.
    """
    time, vdd, pg = _check(time, vdd, pg)
    found = release(time, vdd, pg)
    reached = np.nonzero(vdd >= EARLY_FRACTION * nominal)[0]
    if found is None or len(reached) == 0:
        end = time[-1]
    else:
        end = max(time[reached[0]], edge_start(time, vdd, pg, found[0]))
    window = time <= end
    return float(np.max(pg[window]))


def first_rise(time, vdd, signal):
    """Time and supply of the first rising crossing of vdd(t)/2, counted from vdd(t) = 0.3 V."""
    time, vdd, signal = _check(time, vdd, signal)
    counted = np.nonzero(vdd >= VDD_COUNT_MIN)[0]
    if len(counted) == 0:
        raise MeasureError(f"the supply never reaches {VDD_COUNT_MIN} V")
    start = counted[0]
    above = signal > HALF * vdd
    if above[start]:
        raise MeasureError(f"the signal is above half supply when the supply reaches {VDD_COUNT_MIN} V")
    rises = np.nonzero(above[start + 1:] & ~above[start:-1])[0]
    if len(rises) == 0:
        raise MeasureError("the signal never rises through half supply")
    index = start + rises[0]
    d0 = signal[index] - HALF * vdd[index]
    d1 = signal[index + 1] - HALF * vdd[index + 1]
    t = _interpolate(time[index], time[index + 1], d0, d1, 0.0)
    return t, float(np.interp(t, time, vdd))


def value_at_supply(time, vdd, signal, level):
    """Signal at the first instant the supply reaches level."""
    time, vdd, signal = _check(time, vdd, signal)
    reached = np.nonzero(vdd >= level)[0]
    if len(reached) == 0:
        raise MeasureError(f"the supply never reaches {level} V")
    index = reached[0]
    if index == 0:
        return float(signal[0])
    t = _interpolate(time[index - 1], time[index], vdd[index - 1], vdd[index], level)
    return float(np.interp(t, time, signal))


def dc_value(supply, signal, level):
    """Signal of a dc sweep at a supply level, interpolated between the swept points."""
    supply, signal = _check(supply, signal)
    if np.any(np.diff(supply) <= 0):
        raise MeasureError("the swept supply does not rise at every point")
    if not supply[0] <= level <= supply[-1]:
        raise MeasureError(f"{level:.4g} V is outside the sweep, {supply[0]:.4g} to {supply[-1]:.4g} V")
    return float(np.interp(level, supply, signal))


def ramp_rate(time, vdd):
    """Supply slope in V/s between its first arrivals at 0.2 V and 0.6 V."""
    start = value_at_supply(time, vdd, time, RATE_FROM)
    stop = value_at_supply(time, vdd, time, RATE_TO)
    if stop <= start:
        raise MeasureError("the supply does not ramp")
    return (RATE_TO - RATE_FROM) / (stop - start)


def settled_share(value, settled):
    """Value as a percentage of its settled (DC) value."""
    if not math.isfinite(value) or not math.isfinite(settled) or settled == 0:
        raise MeasureError("settled share needs a finite, non-zero settled value")
    return 100.0 * value / settled


def average(time, signal, start, stop):
    """Time average of signal over [start, stop], by the trapezoid rule."""
    time, signal = _check(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start}..{stop} s is not inside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def code_figures(time, vdd, pg, nominal):
    """Threshold, early output and edge count of one code on one ramp."""
    edges = transitions(time, vdd, pg)
    found = release(time, vdd, pg)
    return {
        "threshold": None if found is None else found[1],
        "early": early_output(time, vdd, pg, nominal),
        "edges": len(edges),
    }


def summary(figures, nominals, tolerance=0.06, early_limit=0.1):
    """Bench figures over all codes from the per-code figures, in the rows' units."""
    if len(figures) != len(nominals) or not figures:
        raise MeasureError("one set of figures a code is needed")
    result = {}
    released = 0
    errors = []
    for figure, nominal in zip(figures, nominals):
        threshold = figure["threshold"]
        if threshold is not None:
            errors.append(abs(threshold - nominal) / nominal)
        if (threshold is not None and figure["edges"] == 1 and figure["early"] <= early_limit
                and abs(threshold - nominal) <= tolerance * nominal):
            released += 1
    result["codes_released"] = released
    result["pg_early_max_mv"] = 1e3 * max(figure["early"] for figure in figures)
    result["transitions_min"] = min(figure["edges"] for figure in figures)
    result["transitions_max"] = max(figure["edges"] for figure in figures)
    thresholds = [figure["threshold"] for figure in figures]
    if all(threshold is not None for threshold in thresholds):
        result["worst_error_pct"] = 100.0 * max(errors)
    if len(thresholds) > 1 and all(threshold is not None for threshold in thresholds):
        steps = np.diff(thresholds)
        result["step_min_mv"] = 1e3 * float(np.min(steps))
        result["step_max_mv"] = 1e3 * float(np.max(steps))
    return result
