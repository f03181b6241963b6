#!/usr/bin/env python3
"""Comparator trip error on the 0.1 V/ms supply ramp, code 4, at tt, ss and ff over 0, 27 and 70 C.

tb/blocks/cmp_ramp.spice gives the trip on the ramp (vdiv behind 1 MOhm and 5 pF, vsel from a
copier stand-in at 0.3611 V), tb/blocks/cmp_dc.spice the static trip and the hysteresis at the same
corner; the difference is the part that the ramp adds. Both run through scripts/block.py.
"""

import concurrent.futures
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
D = 3.6
CONDITIONS = [("tt", 0), ("tt", 27), ("tt", 70), ("ss", 0), ("ss", 27), ("ss", 70), ("ff", 0), ("ff", 70)]
RAMP_FIGURES = ["trip_vdd_v", "trip_input_mv", "rising_edges"]
DC_FIGURES = ["trip_up_code4_mv", "trip_down_code4_mv", "hysteresis_code4_mv"]


def load_block():
    spec = importlib.util.spec_from_file_location("block", ROOT / "scripts" / "block.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pick(found, wanted, where):
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RuntimeError(f"{where}: no value for {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def row(corner, temp, ramp, dc):
    error = ramp["trip_input_mv"]
    if ramp["rising_edges"] != 1:
        raise RuntimeError(f"{corner}, {temp} C: out1 makes {ramp['rising_edges']:g} rising edges on the ramp")
    return (f"| {corner} | {temp} | {ramp['trip_vdd_v']:.4f} | {error:+.3f} | {error * D:+.2f} "
            f"| {dc['trip_up_code4_mv']:+.3f} | {error - dc['trip_up_code4_mv']:+.3f} "
            f"| {dc['hysteresis_code4_mv']:.3f} |")


def main():
    block = load_block()
    ramp_deck = ROOT / "tb" / "blocks" / "cmp_ramp.spice"
    dc_deck = ROOT / "tb" / "blocks" / "cmp_dc.spice"
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for corner, temp in CONDITIONS:
            jobs[("ramp", corner, temp)] = pool.submit(block.run, ramp_deck, corner, temp)
            jobs[("dc", corner, temp)] = pool.submit(block.run, dc_deck, corner, temp)
        failures = []
        results = {}
        for (kind, corner, temp), job in jobs.items():
            wanted = RAMP_FIGURES if kind == "ramp" else DC_FIGURES
            try:
                results[(kind, corner, temp)] = pick(job.result(), wanted, f"{kind} at {corner}, {temp} C")
            except Exception as error:  # report every failed condition, then fail
                failures.append(str(error))
    lines = []
    for corner, temp in CONDITIONS:
        if ("ramp", corner, temp) in results and ("dc", corner, temp) in results:
            try:
                lines.append(row(corner, temp, results[("ramp", corner, temp)], results[("dc", corner, temp)]))
            except RuntimeError as error:
                failures.append(str(error))

    print("| corner | temp (C) | trip vdd (V) | trip error at input (mV) | x D at vdd (mV) "
          "| dc trip up (mV) | ramp part (mV) | hysteresis (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    print("\n".join(lines))
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
