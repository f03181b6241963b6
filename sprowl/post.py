"""Bench figures from the waveforms that each deck writes in its run folder.

Usage: python3 -m sprowl.post BENCH [RUN_FOLDER], with the folder taken from $SIGNOFF_DIR by default.
Each figure is printed as 'name = number' in the unit of its row.
"""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from sprowl import measure
from sprowl.measure import MeasureError

CODES = range(8)

# Supply rate in V/s, and the tran stop and step of the deck that writes the table. A table
# that ends more than one step short of its stop fails, so these must follow the decks.
Run = namedtuple("Run", "rate stop step")

# ramp.txt comes from either ramp deck; the supply's slope tells them apart
RAMP_SLOW = Run(100.0, 22e-3, 2e-6)
RAMP_FAST = Run(1e4, 15e-3, 20e-9)
RATE_TOLERANCE = 0.2
COPIES_DC_END = (1.51, 0.067)

RATES = {"0p3": Run(300.0, 10.5e-3, 1.6e-6), "1": Run(1e3, 6e-3, 0.5e-6), "3": Run(3e3, 4.7e-3, 0.2e-6)}

STARTUP_RATES = {"1": Run(1e3, 3e-3, 0.2e-6), "3": Run(3e3, 1.5e-3, 0.1e-6), "10": Run(1e4, 1e-3, 20e-9)}
STARTUP_DC_END = (1.80, 0.06)
STARTUP_SUPPLY = 0.846
STARTUP_ROW_RATE = "10"
STARTUP_SHARES = (("v(x0.v2)", "settled_pct"), ("v(x0.v2b)", "v2b_settled_pct"),
                  ("v(x0.t9)", "t9_settled_pct"),
                  ("v(x0.t16)", "t16_settled_pct"), ("v(x0.s0)", "s0_settled_pct"),
                  ("v(x0.s7)", "s7_settled_pct"))
STARTUP_PROBES = ["v(vdd0)", "v(x0.v2)", "v(x0.v2b)", "v(x0.out2)", "v(x0.t9)", "v(x0.t16)", "v(x0.s0)", "v(x0.s7)"]

STALL = Run(None, 20e-3, 2e-6)
DRIFT = Run(None, 21e-3, 2e-6)
DRIFT_TEMPERATURES = [0, 10, 20, 30, 40, 50, 60, 70]
MISMATCH = Run(None, 51e-3, 5e-6)
POWER = Run(None, 20e-3, 1e-6)
POWER_WINDOW = (15e-3, 20e-3)

# ngspice log notes that a dc point converged, in lower case
DC_CONVERGED_NOTES = ("gmin stepping completed", "source stepping completed")


def nominal(code):
    return 0.9 + 0.1 * code


def emit(name, value):
    print(f"{name} = {value:.6g}")


def dc_converged(folder):
    """Whether the dc sweep, run ahead of every transient, converged without the transient op.

    The sweep's part of run.log ends at the first 'No. of Data Rows'. It must show a converged
    point by a gmin or source stepping note; a log without one is an error.
    """
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the ngspice log: {error}")
    end = log.find("No. of Data Rows")
    if end < 0:
        raise MeasureError("run.log shows no finished analysis")
    sweep = log[:end].lower()
    if "initial transient solution" in sweep:
        raise MeasureError("run.log: a transient ran before the dc sweep")
    if "transient op started" in sweep:
        return False
    if not any(note in sweep for note in DC_CONVERGED_NOTES):
        raise MeasureError("run.log shows no converged dc operating point")
    return True


def check_rate(path, time, vdd, run):
    rate = measure.ramp_rate(time, vdd)
    if abs(rate / run.rate - 1.0) > RATE_TOLERANCE:
        raise MeasureError(f"{path}: the supply ramps at {rate * 1e-3:.4g} V/ms, "
                           f"expected {run.rate * 1e-3:.4g} V/ms")


def ramp_columns(extra=()):
    columns = ["time"]
    for code in CODES:
        columns += [f"v(vdd{code})", f"v(pg{code})"]
        columns += [name.format(code=code) for name in extra]
    return columns


def all_codes(table, suffix=""):
    """Per-code figures of an all-codes ramp, with thresholds and edges printed."""
    figures = []
    for code in CODES:
        figure = measure.code_figures(table["time"], table[f"v(vdd{code})"], table[f"v(pg{code})"],
                                      nominal(code))
        figures.append(figure)
        if figure["threshold"] is not None:
            emit(f"threshold_code{code}_v{suffix}", figure["threshold"])
        emit(f"edges_code{code}{suffix}", figure["edges"])
    return figures


def ramp(folder):
    path = folder / "ramp.txt"
    table = measure.read_table(path, ramp_columns())
    time = table["time"]
    rate = measure.ramp_rate(time, table["v(vdd0)"])
    matching = [run for run in (RAMP_SLOW, RAMP_FAST) if abs(rate / run.rate - 1.0) <= RATE_TOLERANCE]
    if not matching:
        raise MeasureError(f"{path}: the supply ramps at {rate * 1e-3:.4g} V/ms, which is neither ramp bench")
    run = matching[0]
    measure.check_stop(path, time, run.stop, run.step)
    if run is RAMP_SLOW:
        measure.require(table, path, [f"v(x{code}.vsel)" for code in CODES])

    figures = all_codes(table)
    for name, value in measure.summary(figures, [nominal(code) for code in CODES]).items():
        emit(name, value)
    if run is RAMP_SLOW:
        copy_lags(folder, table)


def copy_lags(folder, table):
    """Selected copy on the ramp less its dc value, at 0.94 of each nominal threshold.

    The dc values come from a probe instance swept on its own supply (copies_dc.txt), since its
    copies s0..s7 are the same in every instance whatever the code.
    """
    columns = ["v-sweep", "v(vddp)"] + [f"v(xp.s{code})" for code in CODES]
    settled = measure.read_table(folder / "copies_dc.txt", columns, *COPIES_DC_END)
    converged = dc_converged(folder)
    emit("dc_converged", int(converged))
    if not converged:
        print("copy lags left out: the dc sweep fell back to a transient op", file=sys.stderr)
        return
    lags = []
    for code in CODES:
        level = measure.EARLY_FRACTION * nominal(code)
        moving = measure.value_at_supply(table["time"], table[f"v(vdd{code})"], table[f"v(x{code}.vsel)"], level)
        still = measure.dc_value(settled["v(vddp)"], settled[f"v(xp.s{code})"], level)
        lags.append(1e3 * (moving - still))
        emit(f"copy_lag_code{code}_mv", lags[-1])
    emit("copy_lag_min_mv", min(lags))
    emit("copy_lag_max_mv", max(lags))


def rates(folder):
    worst = []
    for name, run in RATES.items():
        path = folder / f"rate_{name}.txt"
        table = measure.read_table(path, ramp_columns(), run.stop, run.step)
        check_rate(path, table["time"], table["v(vdd0)"], run)
        result = measure.summary(all_codes(table, f"_{name}"), [nominal(code) for code in CODES])
        for figure in ("pg_early_max_mv", "transitions_min", "transitions_max"):
            emit(f"{figure}_{name}", result[figure])
        worst.append(result)
    emit("pg_early_max_mv", max(result["pg_early_max_mv"] for result in worst))
    emit("transitions_min", min(result["transitions_min"] for result in worst))
    emit("transitions_max", max(result["transitions_max"] for result in worst))


def startup(folder):
    settled = measure.read_table(folder / "startup_dc.txt", ["v-sweep"] + STARTUP_PROBES, *STARTUP_DC_END)
    converged = dc_converged(folder)
    emit("dc_converged", int(converged))
    if not converged:
        print("settled shares left out: the dc sweep fell back to a transient op", file=sys.stderr)
    dc_supply = settled["v(vdd0)"]
    for name, run in STARTUP_RATES.items():
        path = folder / f"startup_{name}.txt"
        table = measure.read_table(path, ["time"] + STARTUP_PROBES, run.stop, run.step)
        time, vdd = table["time"], table["v(vdd0)"]
        check_rate(path, time, vdd, run)
        t, supply = measure.first_rise(time, vdd, table["v(x0.out2)"])
        emit(f"out2_vdd_{name}", supply)
        if not converged:
            continue

        for probe, figure in STARTUP_SHARES:
            value = measure.value_at_supply(time, vdd, table[probe], STARTUP_SUPPLY)
            share = measure.settled_share(value, measure.dc_value(dc_supply, settled[probe], STARTUP_SUPPLY))
            emit(f"{figure}_{name}", share)
            if figure == "settled_pct" and name == STARTUP_ROW_RATE:
                emit("settled_pct", share)

        for probe, figure in (("v(x0.v2)", "v2_at_out2_pct"), ("v(x0.v2b)", "v2b_at_out2_pct")):
            value = float(np.interp(t, time, table[probe]))
            emit(f"{figure}_{name}",
                 measure.settled_share(value, measure.dc_value(dc_supply, settled[probe], supply)))


def stall(folder):
    columns = ["time", "v(vdd0)", "v(pg0)", "v(x0.out1)"]
    table = measure.read_table(folder / "stall.txt", columns, STALL.stop, STALL.step)
    time, vdd = table["time"], table["v(vdd0)"]
    emit("stall_pg_transitions", len(measure.transitions(time, vdd, table["v(pg0)"])))
    emit("stall_out1_transitions", len(measure.transitions(time, vdd, table["v(x0.out1)"])))


def single_release(time, vdd, pg, where):
    """Supply at the release of a code that must make exactly one edge."""
    edges = measure.transitions(time, vdd, pg)
    if len(edges) != 1:
        raise MeasureError(f"code 4 makes {len(edges)} transitions {where}, not one")
    found = measure.release(time, vdd, pg)
    if found is None:
        raise MeasureError(f"code 4 ends low {where}")
    return found[1]


def drift(folder):
    thresholds = []
    for celsius in DRIFT_TEMPERATURES:
        table = measure.read_table(folder / f"drift_{celsius}.txt", ["time", "v(vdd4)", "v(pg4)"],
                                   DRIFT.stop, DRIFT.step)
        threshold = single_release(table["time"], table["v(vdd4)"], table["v(pg4)"], f"at {celsius} C")
        thresholds.append(threshold)
        emit(f"code4_threshold_{celsius}c_v", threshold)
    span = DRIFT_TEMPERATURES[-1] - DRIFT_TEMPERATURES[0]
    emit("code4_mv_per_c", 1e3 * (max(thresholds) - min(thresholds)) / span)


def mismatch(folder):
    table = measure.read_table(folder / "sweep.txt", ["time", "v(vdd4)", "v(pg4)"], MISMATCH.stop, MISMATCH.step)
    threshold = single_release(table["time"], table["v(vdd4)"], table["v(pg4)"], "in the sweep")
    emit("code4_mv", 1e3 * threshold)


def power(folder):
    columns = ["time", "v(vin)"] + [name for code in CODES for name in (f"i(vi{code})", f"v(pg{code})")]
    table = measure.read_table(folder / "power.txt", columns, POWER.stop, POWER.step)
    time = table["time"]
    supply = measure.average(time, table["v(vin)"], *POWER_WINDOW)
    window = (time >= POWER_WINDOW[0]) & (time <= POWER_WINDOW[1])
    worst = None
    for code in CODES:
        if np.min(table[f"v(pg{code})"][window]) < measure.SETTLED_FRACTION * supply:
            raise MeasureError(f"power-good of code {code} is not settled high in the window")
        nanowatts = 1e9 * supply * measure.average(time, table[f"i(vi{code})"], *POWER_WINDOW)
        emit(f"supply_code{code}_nw", nanowatts)
        worst = nanowatts if worst is None else max(worst, nanowatts)
    emit("supply_nw", worst)


BENCHES = {"ramp": ramp, "rates": rates, "startup": startup, "stall": stall, "drift": drift,
           "mismatch": mismatch, "power": power}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m sprowl.post {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Path(folder))
    except (MeasureError, KeyError) as error:
        print(f"sprowl.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
