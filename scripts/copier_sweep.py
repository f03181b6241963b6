#!/usr/bin/env python3
"""Copier current against duplication error: sprowl_mvc with its column width swept, tt, 0 to 70 C.

The netlist is typed out by scripts/mvc_netlist.py with the follower and top device widened or
narrowed together, loaded by sprowl_sel (code 7, whose selected path leaks most) and settled at
1.8 V. Each copy less its tap is the duplication error of equations (10) to (12) of the
multiple-voltage-copier paper (section 4); the column current is the setter's.
"""

import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "copier_sweep"
FINGERS = [2, 4, 8]
TEMPS = [0, 27, 70]

DECK = """* copier sweep, {fingers} follower fingers
.include corner.spice
.include $ROOT/spice/sprowl_ref.spice
.include {netlist}
.include $ROOT/spice/sprowl_sel.spice

vdd vdd 0 {{vdd}}
xref vdd 0 v2 vb sprowl_ref
xrefb vdd 0 v2b vbb sprowl_ref
.subckt copier vdd vss v2 v2b s0 s1 s2 s3 s4 s5 s6 s7
xcore vdd vss v2 v2b s0 s1 s2 s3 s4 s5 s6 s7 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 c17 c18 sprowl_mvc
xwells vss v2b t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 c1 c2 c3 c4 c5 c6 c7 c8 s0 s1 s2 s3 s4 s5 s6 s7 c17 c18 sprowl_mvc_wells
.ends copier
xmvc vdd 0 v2 v2b s0 s1 s2 s3 s4 s5 s6 s7 copier
xsel vdd 0 vdd vdd vdd s0 s1 s2 s3 s4 s5 s6 s7 vsel sprowl_sel
cin vsel 0 5f

.control
set num_threads=1
save all @m.xmvc.xcore.xm0.msky130_fd_pr__nfet_01v8_lvt[id]
op
let column_pa = 1e12 * @m.xmvc.xcore.xm0.msky130_fd_pr__nfet_01v8_lvt[id]
echo "column_pa = $&column_pa"
{errors}
.endc
.end
"""


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def error_lines():
    lines = []
    for code in range(8):
        lines.append(f"let copy{code}_mv = 1e3 * (v(s{code}) - v(xmvc.t{9 + code}))")
        lines.append(f'echo "copy{code}_mv = $&copy{code}_mv"')
    return "\n".join(lines)


def variant(fingers):
    """Path of the copier netlist with `fingers` follower fingers and the top device scaled with them.

    Their p-wells scale in area with the fingers; the perimeter grows about half as fast."""
    netlist = load("mvc_netlist")
    width, length, base = netlist.FOLLOWER
    top_width, top_length, top_fingers = netlist.TOP
    scale = fingers / base
    area, perimeter = netlist.DRAWN_WELLS[netlist.FOLLOWER]
    netlist.DRAWN_WELLS[(width, length, fingers)] = (area * scale, perimeter * (1 + scale) / 2)
    area, perimeter = netlist.DRAWN_WELLS[netlist.TOP]
    netlist.DRAWN_WELLS[(top_width * scale, top_length, top_fingers)] = (area * scale, perimeter * (1 + scale) / 2)
    netlist.FOLLOWER = (width, length, fingers)
    netlist.TOP = (top_width * scale, top_length, top_fingers)
    path = WORK / f"sprowl_mvc_{fingers}.spice"
    path.write_text(netlist.netlist() + netlist.wells_netlist())
    return path


def run(job):
    fingers, temp = job
    block = load("block")
    deck = WORK / f"copier_sweep_{fingers}.spice"
    return block.run(deck, "tt", temp, label=f"tt_{temp}_f{fingers}")


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    for fingers in FINGERS:
        (WORK / f"copier_sweep_{fingers}.spice").write_text(
            DECK.format(fingers=fingers, netlist=variant(fingers), errors=error_lines()))
    jobs = [(fingers, temp) for fingers in FINGERS for temp in TEMPS]
    block = load("block")
    try:
        with ThreadPoolExecutor(3) as pool:
            results = list(pool.map(run, jobs))
    except block.DeckError as error:
        print(f"copier_sweep: {error}", file=sys.stderr)
        return 1
    print("Settled at 1.8 V, tt, code 7 selected. Copy less tap in mV, column current in pA.")
    print()
    print("| follower W (um) | temp (C) | column (pA) | " + " | ".join(f"s{c}" for c in range(8)) + " | worst |")
    print("|---|---|---|" + "---|" * 9)
    width = load("mvc_netlist").FOLLOWER[0]
    for (fingers, temp), found in zip(jobs, results):
        copies = [found[f"copy{code}_mv"] for code in range(8)]
        worst = max(copies, key=abs)
        print(f"| {width * fingers:g} | {temp} | {found['column_pa']:.1f} | "
              + " | ".join(f"{value:+.2f}" for value in copies) + f" | {worst:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
