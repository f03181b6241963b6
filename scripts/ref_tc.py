#!/usr/bin/env python3
"""v2 and vb of sprowl_ref over 0 to 70 C at tt, ss and ff, loaded by the copier and the selector."""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = ["tt", "ss", "ff"]
TEMPS = np.arange(0.0, 70.1, 5.0)
V2_NOMINAL = 0.3375


class SimError(RuntimeError):
    pass


def deck(corner, ref_file, data_file):
    taps = " ".join(f"v(xmvc.t{k})={V2_NOMINAL * k / 18:.5f}" for k in range(1, 18))
    return f"""* sprowl_ref over temperature, {corner}
.lib {KIT} {corner}
.include {ref_file}
.include {ROOT}/spice/sprowl_mvc.spice
.include {ROOT}/spice/sprowl_sel.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

vdd vdd 0 1.8
xref vdd 0 v2 vb sprowl_ref
xmvc vdd 0 v2 s0 s1 s2 s3 s4 s5 s6 s7 sprowl_mvc
xsel vdd 0 vdd 0 0 s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel
cin vsel 0 5f
.nodeset v(v2)={V2_NOMINAL} v(vb)=0.176 {taps}

.control
set num_threads=1
set wr_singlescale
dc temp {TEMPS[0]} {TEMPS[-1]} {TEMPS[1] - TEMPS[0]}
wrdata {data_file} v(v2) v(vb)
.endc
.end
"""


def run_corner(corner, ref_file, workdir):
    data_file = os.path.join(workdir, f"ref_tc_{corner}.txt")
    deck_file = os.path.join(workdir, f"ref_tc_{corner}.spice")
    with open(deck_file, "w") as f:
        f.write(deck(corner, ref_file, data_file))
    result = subprocess.run(["ngspice", "-b", deck_file], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimError(f"{corner}: ngspice exited with {result.returncode}")
    # a failed operating point falls back silently to a transient one
    for marker in ("Transient op", "gmin stepping failed", "source stepping failed", "Error"):
        if marker.lower() in log.lower():
            raise SimError(f"{corner}: '{marker}' in the ngspice log")
    if not os.path.exists(data_file):
        raise SimError(f"{corner}: no data written")
    data = np.loadtxt(data_file, ndmin=2)
    if data.shape != (len(TEMPS), 3) or not np.all(np.isfinite(data)):
        raise SimError(f"{corner}: expected {len(TEMPS)} rows of temp, v2, vb, got {data.shape}")
    if not np.allclose(data[:, 0], TEMPS):
        raise SimError(f"{corner}: temperature points differ from the sweep")
    return data


def box_drift_mv_per_c(temp, value):
    return (value.max() - value.min()) / (temp.max() - temp.min()) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ref", default=os.path.join(ROOT, "spice", "sprowl_ref.spice"))
    args = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="ref_tc_") as workdir:
        try:
            with ThreadPoolExecutor(max_workers=2) as pool:
                results = dict(zip(CORNERS, pool.map(lambda c: run_corner(c, args.ref, workdir), CORNERS)))
        except SimError as err:
            print(f"ref_tc: {err}", file=sys.stderr)
            return 1

    at = lambda data, t, col: float(np.interp(t, data[:, 0], data[:, col]))
    v2_typ = at(results["tt"], 27, 1)
    print("# Reference over temperature")
    print()
    print("sprowl_ref at 1.8 V, loaded by sprowl_mvc and sprowl_sel (code 4), DC sweep 0 to 70 C in 5 C steps.")
    print()
    print("| corner | v2 at 0 C (mV) | v2 at 27 C (mV) | v2 at 70 C (mV) | vb at 27 C (mV) | v2 at 27 C vs tt (%) | box drift of v2 (mV/C) |")
    print("|---|---|---|---|---|---|---|")
    every = []
    for corner in CORNERS:
        data = results[corner]
        every.append(data[:, 1])
        print(f"| {corner} | {at(data, 0, 1) * 1e3:.2f} | {at(data, 27, 1) * 1e3:.2f} | {at(data, 70, 1) * 1e3:.2f} "
              f"| {at(data, 27, 2) * 1e3:.2f} | {(at(data, 27, 1) / v2_typ - 1) * 100:+.2f} "
              f"| {box_drift_mv_per_c(data[:, 0], data[:, 1]):.3f} |")
    every = np.concatenate(every)
    print()
    print(f"v2 at tt, 27 C is {(v2_typ / V2_NOMINAL - 1) * 100:+.2f} % from {V2_NOMINAL * 1e3:.1f} mV. "
          f"Over the three corners and 0 to 70 C it spans {every.min() * 1e3:.2f} to {every.max() * 1e3:.2f} mV "
          f"({(every.max() - every.min()) / v2_typ * 100:.2f} % of the typical value).")
    return 0


if __name__ == "__main__":
    sys.exit(main())
