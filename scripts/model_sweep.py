#!/usr/bin/env python3
"""Model thresholds of every code over 0 to 70 C at tt, ss and ff, as markdown tables.

The model's terms come from the block decks of tb/model/ on the schematic netlists in spice/, run at
each corner and temperature; the whole IP is not simulated. Runs go to build/model/sweep/.
"""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402
from model.threshold import CODES, nominal  # noqa: E402

# process, capacitor corner and supply, as the locked corners pair them
CORNERS = {"tt": ("nom", 1.8), "ss": ("high", 1.8), "ff": ("low", 1.95)}
TEMPERATURES = [0, 20, 27, 45, 70]
CELLS = ["sprowl_ref", "sprowl_mvc", "sprowl_mvc_wells", "sprowl_sel", "sprowl_div", "sprowl_cmp", "sprowl_out"]
KIT_FILES = ["continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             "corners/{process}.spice", "corners/{process}/specialized_cells.spice"]
JUNCTIONS = ROOT / "build" / "models" / "sprowl_junctions.spice"
OPTIONS = ".option gmin=1e-15 abstol=1e-15 reltol=1e-4"
OUT = ROOT / "build" / "model" / "sweep"

DESCRIPTION = """# Threshold model

The comparator trips when `vdiv` rises through the selected copy plus its own offset, so each code's
threshold is

    threshold(code) = D (s(code) + copier error(code) + comparator offset(code))
    s(code) = v2 (9 + code) / 18

with D = `vdd / vdiv`. `model/` evaluates this from the block decks in `tb/model/`, which run on the
same 0.1 V/ms ramp from 0 V through 1 kOhm as the sign-off benches. Each term is read at the supply
where its code trips, found by a few fixed-point passes from the nominal threshold.

| term | deck | what is measured |
|---|---|---|
| v2 | `reference.spice` | `sprowl_ref` alone, `v2` against the supply |
| copier error | `copier.spice` | `vsel` less the share of that `v2`, with both references, the copier and its well junctions, the selector, and the divider and comparator as its load, one instance a code |
| comparator offset, D | `comparator.spice` | `vdiv - vsel` where `pg` rises, with the divider on `vdiv`, `vsel` held at 0.5 V (9 + code) / 18 behind three selector switches and the output stage on `out1`, one instance a code, and `vdd / vdiv` of the same run |
| noise (estimate) | `noise.spice` | `.noise` of the first stage's output `d1 - d2` at each code's nominal trip point, referred to the input by the stage's gain at the low end of the band |

The copier error is taken against the unloaded reference, so it includes the ladder's load on `v2`.
The comparator offset carries the comparator's delay on the ramp and the output stage's. It turns
negative at the high codes because the NAND's low threshold lets `pg` cross half the supply before
`out1` does.

The noise is an estimate from `.noise`, because the devices are silent in a transient. We integrate
the output noise from 0.1 V/ms divided by the threshold (slower noise stands still for one power-up
and acts as offset) to 10 MHz, far above the stage's pole, and give it as an rms at the supply. It
is not added to the threshold.

The `model` bench (`python3 -m model.bench`) runs the same decks and the whole IP, every code, at
signoff's corner, and prints `worst_error_mv`, the largest difference between the model's and the
transistors' threshold, with each code's terms.

## Sweep

Every figure below comes from the model, fed by block simulations of the schematic netlists at each
corner and temperature. The whole IP is not simulated here.
"""


class SweepError(Exception):
    pass


def header(process, temp):
    """The kit's files for one process and capacitor corner, the junction models, temperature and supply."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SweepError("PDK_ROOT is not set")
    library = Path(kit) / "sky130A" / "libs.tech" / "combined"
    if not JUNCTIONS.is_file():
        raise SweepError(f"no {JUNCTIONS}; run make models")
    cap, vdd = CORNERS[process]
    lines = [f"* {process}, cap {cap}, {temp} C",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in KIT_FILES:
        path = library / name.format(process=process, cap=cap)
        if not path.is_file():
            raise SweepError(f"no kit file {path}")
        lines.append(f".include {path}")
    lines += [f".include {JUNCTIONS}", OPTIONS, f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def point(process, temp):
    folder = OUT / f"{process}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, temp))
    (folder / "cells.spice").write_text("".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in CELLS))
    values = {"HEADER": folder / "header.spice", "NETLIST": folder / "cells.spice", "ROOT": ROOT}
    return bench.predict(*bench.simulate_blocks(folder, values))


def code_table(results, process):
    lines = [f"### {process}", "", "Thresholds in V, from the model.", "",
             "| temp (C) | " + " | ".join(f"code {code}" for code in CODES) + " |",
             "|---|" + "---|" * len(CODES)]
    for temp in TEMPERATURES:
        rows = results.get((process, temp))
        cells = [f"{rows[code]['threshold']:.4f}" for code in CODES] if rows else ["failed"] * len(CODES)
        lines.append(f"| {temp} | " + " | ".join(cells) + " |")
    return lines


def code4_table(results):
    lines = ["### Code 4", "", "Code 4 (1.3 V nominal) and its terms, from the model. The copier error and the "
             "offset are at the comparator's input, and the noise is an estimate from .noise.", "",
             "| corner | temp (C) | v2 (mV) | copier error (mV) | comparator offset (mV) | D | threshold (V) "
             "| error (mV) | noise estimate (mV rms) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for process in CORNERS:
        for temp in TEMPERATURES:
            if (process, temp) not in results:
                lines.append(f"| {process} | {temp} |" + " failed |" * 7)
                continue
            row = results[(process, temp)][4]
            lines.append(f"| {process} | {temp} | {1e3 * row['v2']:.2f} | {1e3 * row['copier_error']:+.2f} "
                         f"| {1e3 * row['offset']:+.2f} | {row['ratio']:.4f} | {row['threshold']:.4f} "
                         f"| {1e3 * (row['threshold'] - nominal(4)):+.1f} | {1e3 * row['noise']:.2f} |")
    return lines


def drift_table(results):
    lines = ["### Code 4 drift", "", "Box method over the temperatures above, from the model. A corner with a "
             "failed point has no figure.", "", "| corner | drift (mV/C) |", "|---|---|"]
    span = TEMPERATURES[-1] - TEMPERATURES[0]
    for process in CORNERS:
        if not all((process, temp) in results for temp in TEMPERATURES):
            lines.append(f"| {process} | failed |")
            continue
        values = [results[(process, temp)][4]["threshold"] for temp in TEMPERATURES]
        lines.append(f"| {process} | {1e3 * (max(values) - min(values)) / span:.3f} |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, at most 2")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, 2))

    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(point, process, temp): (process, temp)
                   for process in CORNERS for temp in TEMPERATURES}
        for future, (process, temp) in futures.items():
            try:
                results[(process, temp)] = future.result()
            except (SweepError, *bench.FAILURES) as error:
                failures.append(f"{process}, {temp} C: {error}")

    print(DESCRIPTION)
    for process in CORNERS:
        print("\n".join(code_table(results, process)))
        print()
    print("\n".join(code4_table(results)))
    print()
    print("\n".join(drift_table(results)))
    print()
    for failure in failures:
        print(f"Failed: {failure}.")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
