#!/usr/bin/env python3
"""Comparator trip error on the 0.1 V/ms supply ramp, code 4, at tt and ss over 0, 27 and 70 C.

The ramp deck tb/blocks/cmp_ramp.spice is rerun with vsel at 0.24375 V, so vdiv from sprowl_div
crosses it near vdd = 1.3 V at 18.75 V/s. The DC deck tb/blocks/cmp_dc.spice gives the static trip
at the same corner, and the difference is the part that the ramp adds.
"""

import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "cmp_delay"
D = 16.0 / 3.0
VSEL = 0.24375
CONDITIONS = [("tt", 0), ("tt", 27), ("tt", 70), ("ss", 0), ("ss", 27), ("ss", 70)]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def make_deck(template, corner, temp, edits):
    text = template.replace("../../spice/", str(ROOT / "spice") + "/")
    text = re.sub(r"(\.lib \S+sky130\.lib\.spice) tt", rf"\1 {corner}", text)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    for old, new in edits:
        if old not in text:
            raise RuntimeError(f"deck template has no '{old}'")
        text = text.replace(old, new)
    return text


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                found[match.group(1)] = value
    return found


def run(name, deck, wanted):
    path = WORK / f"{name}.spice"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True,
                          text=True, timeout=900)
    (WORK / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {proc.returncode}")
    found = figures(proc.stdout)
    missing = [key for key in wanted if key not in found]
    if missing:
        raise RuntimeError(f"{name}: no value for {', '.join(missing)}")
    return {key: found[key] for key in wanted}


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    ramp = (ROOT / "tb" / "blocks" / "cmp_ramp.spice").read_text()
    dc = (ROOT / "tb" / "blocks" / "cmp_dc.spice").read_text()
    ramp_edits = [
        ("when v(vsel)=0.16875", f"when v(vsel)={VSEL}"),
        ("tran 5u 12m 0 5u", "tran 5u 16m 0 5u"),
        ("(vsel_before - 0.16875)", f"(vsel_before - {VSEL})"),
    ]
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for corner, temp in CONDITIONS:
            tag = f"{corner}_{temp}"
            jobs[("ramp", corner, temp)] = pool.submit(
                run, f"ramp_{tag}", make_deck(ramp, corner, temp, ramp_edits),
                ["trip_vdd_v", "trip_input_mv", "vsel_push_before_edge_mv", "kick_20us_mv", "kick_1ms_mv"])
            jobs[("dc", corner, temp)] = pool.submit(
                run, f"dc_{tag}", make_deck(dc, corner, temp, []),
                ["trip_up_mv", "trip_down_mv", "hysteresis_mv"])
        failures = []
        results = {}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except Exception as error:  # report every failed condition, then fail
                failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    print("| corner | temp (C) | trip vdd (V) | trip error at input (mV) | x D at vdd (mV) "
          "| dc trip up (mV) | ramp part (mV) | hysteresis (mV) | vsel push before edge (mV) "
          "| vsel step 20 us / 1 ms after edge (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner, temp in CONDITIONS:
        r = results[("ramp", corner, temp)]
        d = results[("dc", corner, temp)]
        error = r["trip_input_mv"]
        print(f"| {corner} | {temp} | {r['trip_vdd_v']:.4f} | {error:+.3f} | {error * D:+.2f} "
              f"| {d['trip_up_mv']:+.3f} | {error - d['trip_up_mv']:+.3f} "
              f"| {d['hysteresis_mv']:.3f} | {r['vsel_push_before_edge_mv']:+.2f} "
              f"| {r['kick_20us_mv']:+.3f} / {r['kick_1ms_mv']:+.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
