"""Bench figures from the waveforms that each deck writes in its run folder.

Usage: python3 -m sprowl.post BENCH [RUN_FOLDER], with the folder taken from $SIGNOFF_DIR by default.
Each figure is printed as 'name = number' in the unit of its row.
"""

import os
import sys
from pathlib import Path

import numpy as np

from sprowl import measure
from sprowl.measure import MeasureError

CODES = range(8)
SUPPLY_FOR_PROBES = 0.9
STARTUP_SUPPLY = 0.846
DRIFT_TEMPERATURES = [0, 10, 20, 30, 40, 50, 60, 70]
POWER_WINDOW = (15e-3, 20e-3)


def nominal(code):
    return 0.9 + 0.1 * code


def emit(name, value):
    print(f"{name} = {value:.6g}")


def dc_converged(folder):
    """True unless ngspice fell back to a transient op for the dc point run before the transient."""
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the ngspice log: {error}")
    before = log.split("Initial Transient Solution")[0]
    return "Transient op started" not in before


def ramp(folder):
    table = measure.read_table(folder / "ramp.txt")
    time = table["time"]
    figures = []
    for code in CODES:
        vdd = table.get(f"v(vdd{code})")
        pg = table.get(f"v(pg{code})")
        if vdd is None or pg is None:
            raise MeasureError(f"ramp.txt has no supply or power-good of code {code}")
        figure = measure.code_figures(time, vdd, pg, nominal(code))
        figures.append(figure)
        if figure["threshold"] is not None:
            emit(f"threshold_code{code}_v", figure["threshold"])
        emit(f"edges_code{code}", figure["edges"])
    for name, value in measure.summary(figures, [nominal(code) for code in CODES]).items():
        emit(name, value)

    # code 0 probes against their settled values at 0.9 V
    converged = dc_converged(folder)
    emit("probe_dc_converged", int(converged))
    if not converged:
        print("probe figures left out: the dc point fell back to a transient op", file=sys.stderr)
        return
    settled = measure.read_table(folder / "probes_dc.txt")
    vdd = table["v(vdd0)"]
    for probe, name in (("v(x0.xmvc.t9)", "t9"), ("v(x0.s0)", "s0")):
        moving = measure.value_at_supply(time, vdd, table[probe], SUPPLY_FOR_PROBES)
        emit(f"{name}_lag_mv", 1e3 * (settled[probe][0] - moving))
    ratio = measure.value_at_supply(time, vdd, table["v(x0.vdiv)"], SUPPLY_FOR_PROBES) / SUPPLY_FOR_PROBES
    settled_ratio = settled["v(x0.vdiv)"][0] / settled["v(vdd0)"][0]
    emit("vdiv_ratio_error_pct", 100.0 * (ratio / settled_ratio - 1.0))


def startup(folder):
    table = measure.read_table(folder / "startup.txt")
    settled = measure.read_table(folder / "startup_dc.txt")
    vdd = table["v(vdd0)"]
    for probe, name in (("v(x0.v2)", "settled_pct"), ("v(x0.xmvc.t9)", "t9_settled_pct"),
                        ("v(x0.xmvc.t16)", "t16_settled_pct"), ("v(x0.s0)", "s0_settled_pct"),
                        ("v(x0.s7)", "s7_settled_pct")):
        if probe not in table or probe not in settled:
            raise MeasureError(f"no column {probe}")
        value = measure.value_at_supply(table["time"], vdd, table[probe], STARTUP_SUPPLY)
        emit(name, measure.settled_share(value, settled[probe][0]))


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
        table = measure.read_table(folder / f"drift_{celsius}.txt", ["time", "v(vdd4)", "v(pg4)"])
        threshold = single_release(table["time"], table["v(vdd4)"], table["v(pg4)"], f"at {celsius} C")
        thresholds.append(threshold)
        emit(f"code4_threshold_{celsius}c_v", threshold)
    span = DRIFT_TEMPERATURES[-1] - DRIFT_TEMPERATURES[0]
    emit("code4_mv_per_c", 1e3 * (max(thresholds) - min(thresholds)) / span)


def mismatch(folder):
    table = measure.read_table(folder / "sweep.txt", ["time", "v(vdd4)", "v(pg4)"])
    threshold = single_release(table["time"], table["v(vdd4)"], table["v(pg4)"], "in the sweep")
    emit("code4_mv", 1e3 * threshold)


def power(folder):
    table = measure.read_table(folder / "power.txt")
    time = table["time"]
    supply = measure.average(time, table["v(vin)"], *POWER_WINDOW)
    worst = None
    for code in CODES:
        current = table.get(f"i(vi{code})")
        pg = table.get(f"v(pg{code})")
        if current is None or pg is None:
            raise MeasureError(f"power.txt has no current or power-good of code {code}")
        window = (time >= POWER_WINDOW[0]) & (time <= POWER_WINDOW[1])
        if np.min(pg[window]) < measure.SETTLED_FRACTION * supply:
            raise MeasureError(f"power-good of code {code} is not settled high in the window")
        nanowatts = 1e9 * supply * measure.average(time, current, *POWER_WINDOW)
        emit(f"supply_code{code}_nw", nanowatts)
        worst = nanowatts if worst is None else max(worst, nanowatts)
    emit("supply_nw", worst)


BENCHES = {"ramp": ramp, "startup": startup, "drift": drift, "mismatch": mismatch, "power": power}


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
