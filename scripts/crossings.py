#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of process and capacitor corners, outside CI.

Slow devices with low capacitance at 0 C and fast devices with high capacitance at 70 C, both at
1.8 V, where the sign-off's own corners pair them the other way. Each block is held to the
target it was designed for, and the whole IP (every block as schematic) to the specification's
rows on the 0.1 V/ms ramp; a miss is printed and makes the script exit with 1.
"""

import concurrent.futures
import contextlib
import importlib.util
import io
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONDITIONS = [("ss-caplow", 0), ("ff-caphigh", 70)]
COPIES = [0.25 + k / 36 for k in range(8)]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ref(found, folder):
    return [("v2 at 1.3 V (mV)", found["v2_1v3_mv"], 493 <= found["v2_1v3_mv"] <= 507),
            ("v2 from 0.75 to 1.95 V (%)", found["line_pct"], abs(found["line_pct"]) <= 0.1)]


def div(found, folder):
    return [(f"ratio on the 0.1 V/ms ramp at {level} V (%)", found[f"ratio_{name}_pct"],
             abs(found[f"ratio_{name}_pct"]) <= 0.5) for level, name in ((0.9, "0v9"), (1.5, "1v5"))]


def sel(found, folder):
    worst = max(abs(found[f"vsel_code{code}"] - COPIES[code]) for code in range(8))
    return [("vsel less the selected copy, worst code (mV)", 1e3 * worst, worst <= 1e-3)]


def mvc(found, folder):
    trim = load("mvc_trim")
    errors = trim.node_errors(trim.read(folder / "mvc_dc.txt"), trim.read(folder / "mvc_ramp.txt"))
    worst = max(errors["copy"][9:17], key=abs)
    return [("copy s0..s7 less DC at 0.94 of its threshold, worst (mV)", worst, abs(worst) <= 5.0)]


def cmp(found, folder):
    return [("trip error on the 0.1 V/ms ramp, input (mV)", found["trip_input_mv"], abs(found["trip_input_mv"]) <= 3.0),
            ("rising edges of out1", found["rising_edges"], found["rising_edges"] == 1)]


def gfd(found, folder):
    return [("rising trip (V)", found["trip_up_v"], 0.70 <= found["trip_up_v"] <= 0.80)]


def out(found, folder):
    return [("highest pg with out2 low (mV)", 1e3 * found["pg_max_v"], found["pg_max_v"] <= 0.1)]


def whole(found, folder):
    sys.path.insert(0, str(ROOT))
    from sprowl import measure, post
    table = measure.read_table(folder / "ramp.txt", post.ramp_columns())
    with contextlib.redirect_stdout(io.StringIO()):
        codes = post.all_codes(table)
    figures = measure.summary(codes, [post.nominal(code) for code in post.CODES])
    return [("codes released", figures["codes_released"], figures["codes_released"] == 8),
            ("worst threshold error (%)", figures["worst_error_pct"], figures["worst_error_pct"] <= 6),
            ("smallest step (mV)", figures["step_min_mv"], figures["step_min_mv"] >= 60),
            ("largest step (mV)", figures["step_max_mv"], figures["step_max_mv"] <= 140),
            ("highest pg before release (mV)", figures["pg_early_max_mv"], figures["pg_early_max_mv"] <= 100)]


BENCHES = [("sprowl_ref", "ref_dc", ref), ("sprowl_mvc", "mvc_ramp", mvc), ("sprowl_sel", "sel_leak", sel),
           ("sprowl_div", "div_ramp", div), ("sprowl_cmp", "cmp_ramp", cmp), ("sprowl_gfd", "gfd_dc", gfd),
           ("sprowl_out", "out_dc", out), ("sprowl", "sprowl_slow", whole)]


def judge(block, deck, job, check, corner, temp):
    folder = ROOT / "build" / "blocks" / deck / f"{corner}_{temp:g}"
    try:
        return [(block, deck, corner, temp, *item) for item in check(job.result(), folder)]
    except Exception as error:  # a bench that cannot run is a miss
        return [(block, deck, corner, temp, f"no result: {error}", float("nan"), False)]


def main():
    block_runner = load("block")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [(block, deck, check, corner, temp,
                 pool.submit(block_runner.run, ROOT / "tb" / "blocks" / f"{deck}.spice", corner, temp))
                for block, deck, check in BENCHES for corner, temp in CONDITIONS]
        rows = [row for block, deck, check, corner, temp, job in jobs
                for row in judge(block, deck, job, check, corner, temp)]
    print("| block | deck | corner | temp (C) | figure | value | met |")
    print("|---|---|---|---|---|---|---|")
    for block, deck, corner, temp, figure, value, met in rows:
        print(f"| {block} | {deck} | {corner} | {temp} | {figure} | {value:.4g} | {'yes' if met else 'no'} |")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
