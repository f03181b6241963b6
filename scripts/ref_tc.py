#!/usr/bin/env python3
"""v2 of sprowl_ref over 0 to 70 C and over the supply at tt, ss and ff, from tb/blocks/ref_dc.spice."""

import contextlib
import io
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tb" / "blocks" / "ref_dc.spice"
CASES = (("tt", 27), ("ss", 0), ("ff", 70))
TEMPS = tuple(range(0, 71, 5))
SUPPLIES = (0.75, 0.846, 0.9, 1.3, 1.8, 1.95)
V2_NOMINAL_MV = 500.0

# ngspice falls back to a transient operating point without failing the run
LOG_MARKERS = ("stepping failed", "transient op")


class SweepError(RuntimeError):
    pass


def supply_figure(supply):
    return "v2_" + f"{supply:g}".replace(".", "v") + "_mv"


def temperature_curve(found):
    """(temperatures, v2 in mV) from the v2_tN figures; every point of the sweep must be there."""
    missing = [t for t in TEMPS if f"v2_t{t}" not in found]
    if missing:
        raise SweepError(f"no v2 at {', '.join(str(t) for t in missing)} C")
    return list(TEMPS), [found[f"v2_t{t}"] for t in TEMPS]


def box_drift_mv_per_c(temps, values):
    if len(temps) != len(values) or len(temps) < 2:
        raise SweepError("a box drift needs at least two temperatures, one value each")
    span = max(temps) - min(temps)
    if span <= 0:
        raise SweepError("a box drift needs two different temperatures")
    return (max(values) - min(values)) / span


def at_temperature(temps, values, temp):
    """v2 at temp, linear between sweep points."""
    points = sorted(zip(temps, values))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= temp <= t1:
            return v0 + (v1 - v0) * (temp - t0) / (t1 - t0)
    raise SweepError(f"{temp} C is outside the sweep")


def line_error_pct(by_supply, reference=1.8):
    """Largest |v2 / v2(reference) - 1| in %, with the supply where it occurs."""
    if reference not in by_supply:
        raise SweepError(f"no v2 at the reference supply {reference} V")
    base = by_supply[reference]
    if base <= 0:
        raise SweepError(f"v2 at {reference} V is {base} mV")
    worst = max(by_supply, key=lambda supply: abs(by_supply[supply] / base - 1))
    return abs(by_supply[worst] / base - 1) * 100, worst


def line(found):
    missing = [s for s in SUPPLIES if supply_figure(s) not in found]
    if missing:
        raise SweepError(f"no v2 at {', '.join(f'{s:g}' for s in missing)} V")
    return {s: found[supply_figure(s)] for s in SUPPLIES}


def check_case(corner, temp, found):
    """The operating point must sit on the temperature curve, or the corner's .temp did not take."""
    for name in ("v2_mv", "core_na"):
        if name not in found:
            raise SweepError(f"{corner}, {temp} C: no figure {name}")
    temps, values = temperature_curve(found)
    expected = at_temperature(temps, values, temp)
    if abs(found["v2_mv"] - expected) > 0.05:
        raise SweepError(f"{corner}, {temp} C: v2 at the operating point is {found['v2_mv']:.3f} mV, "
                         f"the sweep gives {expected:.3f} mV there")


def run_case(corner, temp):
    found = block.run(DECK, corner, temp)
    log = (ROOT / "build" / "blocks" / DECK.stem / f"{corner}_{temp:g}" / "run.log").read_text().lower()
    for marker in LOG_MARKERS:
        if marker in log:
            raise SweepError(f"{corner}, {temp} C: '{marker}' in the ngspice log")
    check_case(corner, temp, found)
    return found


def report(results):
    rows = []
    every = []
    for corner, temp in CASES:
        found = results[(corner, temp)]
        temps, values = temperature_curve(found)
        every += [(v, corner, t) for t, v in zip(temps, values)]
        rows.append((corner, temp, found, temps, values))

    out = ["# Reference over temperature and supply", "",
           "sprowl_ref alone, from `tb/blocks/ref_dc.spice` through `scripts/block.py`: a DC sweep from 0 to 70 C "
           "in 5 C steps at 1.8 V at each corner, and v2 at six supplies at the corner's own temperature.", "",
           "| corner | v2 at 0 C (mV) | v2 at 27 C (mV) | v2 at 70 C (mV) | box drift (mV/C) | core current (nA) |",
           "|---|---|---|---|---|---|"]
    for corner, temp, found, temps, values in rows:
        out.append(f"| {corner} | {values[0]:.2f} | {at_temperature(temps, values, 27):.2f} | {values[-1]:.2f} "
                   f"| {box_drift_mv_per_c(temps, values):.4f} | {found['core_na']:.3g} at {temp} C |")
    out += ["", "| corner, temperature | " + " | ".join(f"{s:g} V" for s in SUPPLIES) + " | worst against 1.8 V |",
            "|---|" + "---|" * (len(SUPPLIES) + 1)]
    for corner, temp, found, temps, values in rows:
        by_supply = line(found)
        error, worst = line_error_pct(by_supply)
        out.append(f"| {corner}, {temp} C | " + " | ".join(f"{by_supply[s]:.2f}" for s in SUPPLIES)
                   + f" | {error:.3f} % at {worst:g} V |")
    typical = results[("tt", 27)]["v2_mv"]
    low = min(every)
    high = max(every)
    out += ["", f"v2 at tt, 27 C is {typical:.2f} mV ({(typical / V2_NOMINAL_MV - 1) * 100:+.2f} % from "
            f"{V2_NOMINAL_MV:.1f} mV). Over the three corners and 0 to 70 C it spans {low[0]:.2f} mV "
            f"({low[1]}, {low[2]} C) to {high[0]:.2f} mV ({high[1]}, {high[2]} C), "
            f"{high[0] - low[0]:.2f} mV or {(high[0] - low[0]) / typical * 100:.2f} % of the typical value."]
    return "\n".join(out)


def main():
    # the runner's progress notes go to stderr; keep them out of the record unless a run fails
    notes = io.StringIO()
    try:
        with contextlib.redirect_stderr(notes), ThreadPoolExecutor(max_workers=3) as pool:
            found = list(pool.map(lambda case: run_case(*case), CASES))
    except (block.DeckError, SweepError, OSError) as error:
        print(notes.getvalue() + f"ref_tc: {error}", file=sys.stderr)
        return 1
    print(report(dict(zip(CASES, found))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
