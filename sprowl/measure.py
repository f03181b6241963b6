"""Figures from the benches' waveforms: thresholds, early output, edges, settled shares, currents."""

import math

import numpy as np

# Edge detection on power-good, as fractions of the instantaneous supply
RISE_FRACTION = 0.7
FALL_FRACTION = 0.3
SETTLED_FRACTION = 0.9
HALF = 0.5
VDD_COUNT_MIN = 0.3

# Early-output window: until 0.94 of the nominal threshold, or until shortly before the
# release if that comes later, so that a half-open output just before a late release is seen
EARLY_FRACTION = 0.94
EDGE_ALLOWANCE = 10e-6


class MeasureError(Exception):
    pass


def read_table(path, columns=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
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
    for name in columns or []:
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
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


def transitions(time, vdd, pg):
    """Power-good transitions across half supply, with hysteresis.

    A rising transition is counted when pg goes above 0.7 vdd(t), a falling one when it goes below
    0.3 vdd(t). Once pg has settled above 0.9 vdd(t), a dip below 0.9 vdd(t) counts as a falling
    transition too, so that a release that sags and recovers is not taken for one clean edge.
    Nothing is counted while vdd(t) is below 0.3 V, where pg may sit at tens of millivolts.
    Returns the list of (time, direction) with direction +1 or -1.
    """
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
    return edges


def release(time, vdd, pg):
    """Time and supply of the last rising crossing of vdd(t)/2 by pg, or None if pg ends low."""
    time, vdd, pg = _check(time, vdd, pg)
    above = pg > HALF * vdd
    if not above[-1]:
        return None
    low = np.nonzero(~above)[0]
    if len(low) == 0:
        raise MeasureError("pg is above half supply from the first point")
    index = low[-1]
    d0 = pg[index] - HALF * vdd[index]
    d1 = pg[index + 1] - HALF * vdd[index + 1]
    t = _interpolate(time[index], time[index + 1], d0, d1, 0.0)
    supply = float(np.interp(t, time, vdd))
    return t, supply


def early_output(time, vdd, pg, nominal):
    """Highest pg from the start until the selected threshold.

    The window ends when vdd first reaches 0.94 of the nominal threshold, or EDGE_ALLOWANCE before
    the release if that is later. With no release the whole waveform is the window.
    """
    time, vdd, pg = _check(time, vdd, pg)
    reached = np.nonzero(vdd >= EARLY_FRACTION * nominal)[0]
    end = time[reached[0]] if len(reached) else time[-1]
    found = release(time, vdd, pg)
    if found is None:
        end = time[-1]
    else:
        end = max(end, found[0] - EDGE_ALLOWANCE)
    window = time <= end
    return float(np.max(pg[window]))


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
    for code, (figure, nominal) in enumerate(zip(figures, nominals)):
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
