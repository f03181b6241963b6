#!/usr/bin/env python3
"""Copier current against duplication error: sprowl_mvc with its column width swept, typical corner."""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/combined/sky130.lib.spice"
UNITS = [10, 20, 40]          # W = 20 um units per column device
CHOSEN = 20
TEMPS = [0, 27, 70]
CODE = 4
COPIES = ["c1", "c2", "c3", "c4", "c5", "c6", "c7", "c8"] + [f"s{c}" for c in range(8)] + ["c17"]
MOVE_LIMIT_MV = 0.1


class SimError(RuntimeError):
    pass


def column_netlist(units):
    """The block's netlist with every follower made of `units` parallel units and the top device and deep n-wells scaled."""
    with open(os.path.join(ROOT, "spice", "sprowl_mvc.spice")) as f:
        text = f.read()
    if text.count(f"m={CHOSEN} mult={CHOSEN}") != 17:
        raise SimError("sprowl_mvc.spice no longer has 17 column devices of the swept size")
    top_units = units * 6 // CHOSEN
    text = text.replace(f"m={CHOSEN} mult={CHOSEN}", f"m={units} mult={units}")
    text, count = re.subn(r"(xm17 .* )m=6 mult=6", rf"\1m={top_units} mult={top_units}", text)
    if count != 1:
        raise SimError("top device not found in sprowl_mvc.spice")

    # deep n-well around each p-well, as drawn: 20 um fingers on a 1 um pitch
    def well(fingers):
        x = 20.0 + 0.8
        y = fingers * 0.5 + (fingers + 1) * 0.5 + 1.6
        return (x + 2.4) * (y + 2.4), 2 * (x + y + 4.8)
    area, perim = well(units)
    text, count = re.subn(r"(xdn(?:[1-9]|1[0-6]) vss \S+ sky130_fd_pr__model__parasitic__diode_ps2dn) area=\S+ perim=\S+",
                          rf"\1 area={area:.1f} perim={perim:.1f}", text)
    if count != 16:
        raise SimError("follower deep n-wells not found in sprowl_mvc.spice")
    area, perim = well(top_units)
    text, count = re.subn(r"(xdn17 vss c17 sky130_fd_pr__model__parasitic__diode_ps2dn) area=\S+ perim=\S+",
                          rf"\1 area={area:.1f} perim={perim:.1f}", text)
    if count != 1:
        raise SimError("top deep n-well not found in sprowl_mvc.spice")
    return text


def deck(units, temp, mvc_file, data_file):
    taps = " ".join(f"v(xmvc.t{k})" for k in range(1, 18))
    copies = " ".join(f"v(xmvc.{n})" if n.startswith("c") else f"v({n})" for n in COPIES)
    code = [(CODE >> bit) & 1 for bit in (2, 1, 0)]
    pins = " ".join("vdd" if b else "0" for b in code)
    return f"""* copier sweep, {units} units, {temp} C
.lib {KIT} tt
.include {ROOT}/spice/sprowl_ref.spice
.include {mvc_file}
.include {ROOT}/spice/sprowl_sel.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp {temp}

vdd vdd 0 1.8
xref vdd 0 v2 vb sprowl_ref
xmvc vdd 0 v2 s0 s1 s2 s3 s4 s5 s6 s7 sprowl_mvc
xsel vdd 0 {pins} s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel
cin vsel 0 5f
.nodeset v(v2)=0.3375 v(xmvc.t9)=0.16875 v(xmvc.t16)=0.3 v(xmvc.c17)=0.31875

.control
set num_threads=1
set wr_singlescale
save v(vdd) v(v2) {taps} {copies} @m.xmvc.xm0.msky130_fd_pr__nfet_01v8_lvt[id]
op
tran 5u 1m
wrdata {data_file} v(vdd) {taps} {copies} @m.xmvc.xm0.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
"""


def run_point(units, temp, workdir):
    tag = f"u{units}_t{temp}"
    mvc_file = os.path.join(workdir, f"mvc_{tag}.spice")
    data_file = os.path.join(workdir, f"{tag}.txt")
    deck_file = os.path.join(workdir, f"{tag}.cir")
    with open(mvc_file, "w") as f:
        f.write(column_netlist(units))
    with open(deck_file, "w") as f:
        f.write(deck(units, temp, mvc_file, data_file))
    result = subprocess.run(["ngspice", "-b", deck_file], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimError(f"{tag}: ngspice exited with {result.returncode}")
    for marker in ("Transient op", "gmin stepping failed", "source stepping failed", "Error", "Timestep too small"):
        if marker.lower() in log.lower():
            raise SimError(f"{tag}: '{marker}' in the ngspice log")
    if not os.path.exists(data_file):
        raise SimError(f"{tag}: no data written")
    data = np.loadtxt(data_file, ndmin=2)
    ncol = 1 + 1 + 17 + len(COPIES) + 1
    if data.shape[1] != ncol or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SimError(f"{tag}: unexpected data of shape {data.shape}")
    values = data[:, 1:]
    vdd = values[:, 0]
    taps = values[:, 1:18]
    copies = values[:, 18:18 + len(COPIES)]
    current = values[:, -1]
    moved = np.abs(copies[-1] - copies[0]).max() * 1e3
    if moved > MOVE_LIMIT_MV:
        raise SimError(f"{tag}: copies moved {moved:.3f} mV over the transient, so the operating point was false")
    half = len(vdd) // 2
    chain = np.concatenate(([0.0], copies[-1], [vdd[-1]]))
    return {
        "error_mv": (copies[-1, 8:16] - taps[-1, 8:16]) * 1e3,
        "vds_mv": np.diff(chain) * 1e3,
        "current_pa": float(np.mean(np.abs(current[half:]))) * 1e12,
    }


def main():
    points = [(u, t) for t in TEMPS for u in UNITS]
    with tempfile.TemporaryDirectory(prefix="copier_sweep_") as workdir:
        try:
            with ThreadPoolExecutor(max_workers=2) as pool:
                results = dict(zip(points, pool.map(lambda p: run_point(p[0], p[1], workdir), points)))
        except SimError as err:
            print(f"copier_sweep: {err}", file=sys.stderr)
            return 1

    print("# Copier current against duplication error")
    print()
    print(f"sprowl_mvc at 1.8 V, typical corner, driven by sprowl_ref and loaded by sprowl_sel with code {CODE} selected. "
          "Each column device is made of 20 um wide, 0.5 um long units, the top device and the deep n-wells scale with them. "
          f"Values come from a transient of 1 ms that starts at the operating point. The chosen bias ({CHOSEN} units) is marked.")
    for temp in TEMPS:
        print()
        print(f"## {temp} C, copy less tap (mV)")
        print()
        print("| units | column W (um) | column current (pA) | " + " | ".join(f"code {c}" for c in range(8)) + " | worst |")
        print("|---|---|---|" + "---|" * 9)
        for units in UNITS:
            r = results[(units, temp)]
            mark = " (chosen)" if units == CHOSEN else ""
            worst = r["error_mv"][np.argmax(np.abs(r["error_mv"]))]
            print(f"| {units}{mark} | {units * 20} | {r['current_pa']:.1f} | "
                  + " | ".join(f"{e:+.3f}" for e in r["error_mv"]) + f" | {worst:+.3f} |")
    for temp in TEMPS:
        print()
        print(f"## {temp} C, VDS of each column device (mV, the top device in V)")
        print()
        print("| units | " + " | ".join(f"M{k}" for k in range(17)) + " | top (V) |")
        print("|---|" + "---|" * 18)
        for units in UNITS:
            vds = results[(units, temp)]["vds_mv"]
            mark = " (chosen)" if units == CHOSEN else ""
            print(f"| {units}{mark} | " + " | ".join(f"{v:.2f}" for v in vds[:17]) + f" | {vds[17] / 1e3:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
