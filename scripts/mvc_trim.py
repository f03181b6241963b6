#!/usr/bin/env python3
"""Ramp error of every copier tap and copy, and the ratio-capacitor trims that cancel it.

    python3 scripts/mvc_trim.py [--corner tt --temp 27] [--extracted] [--write]

Runs tb/blocks/mvc_ramp.spice on the 0.1 V/ms ramp and prints, for each tap and copy, its value on
the ramp less its settled value at the same supply. Taps and copies of code c are taken where the
supply first reaches 0.94 of that code's threshold, the nodes below s0 at 0.846 V and those above s7
at 1.504 V. With --write the trims in scripts/mvc_netlist.py move each node by minus its error
(a node of total capacitance C moves by v2 dC / C when dC goes from its MIM to vss to its MIM to
v2b) and the netlist is typed out again. With --extracted the copier is drawn afresh
(layout/sprowl_mvc.tcl) and its extracted netlist (`signoff extract`) stands in for the schematic,
so that the trims take in the wiring capacitance.
"""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tb" / "blocks" / "mvc_ramp.spice"
V2 = 0.5
STEPS = 18


class TrimError(RuntimeError):
    pass


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise TrimError(f"{path}: no data")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise TrimError(f"{path}: a value is not a number")
    if data.shape[1] != len(lines[0]):
        raise TrimError(f"{path}: rows and header differ")
    return {name: data[:, index] for index, name in enumerate(lines[0])}


def probe(kind, k):
    """Column name of tap or copy k (1 to 17) in the deck's tables."""
    if kind == "tap":
        return f"v(xmvc.t{k})"
    if 9 <= k <= 16:
        return f"v(s{k - 9})"
    return f"v(xmvc.c{k})"


def supply_for(k):
    if k < 9:
        return 0.846
    if k > 16:
        return 1.504
    return 0.94 * (0.9 + 0.1 * (k - 9))


def node_errors(settled, ramp):
    """Ramp value less settled value, mV, for taps and copies 1 to 17."""
    errors = {"tap": [0.0] * STEPS, "copy": [0.0] * STEPS}
    for table, what in ((settled, "dc sweep"), (ramp, "ramp")):
        if "v(vdd)" not in table:
            raise TrimError(f"the {what} has no v(vdd)")
    order = np.argsort(settled["v(vdd)"])
    for kind in errors:
        for k in range(1, STEPS):
            name = probe(kind, k)
            if name not in settled or name not in ramp:
                raise TrimError(f"no column {name}")
            level = supply_for(k)
            reached = np.nonzero(ramp["v(vdd)"] >= level)[0]
            if len(reached) == 0:
                raise TrimError(f"the ramp never reaches {level} V")
            index = reached[0]
            supply = ramp["v(vdd)"][index]
            if not settled["v(vdd)"][order][0] <= supply <= settled["v(vdd)"][order][-1]:
                raise TrimError(f"{supply:.3f} V is outside the dc sweep")
            dc = np.interp(supply, settled["v(vdd)"][order], settled[name][order])
            errors[kind][k] = 1e3 * (ramp[name][index] - dc)
    return errors


def new_trims(trims, totals, errors_mv):
    """Trims that move every node by minus its error."""
    return [float(round(trim - error * 1e-3 / V2 * total, 1)) if k else 0.0
            for k, (trim, total, error) in enumerate(zip(trims, totals, errors_mv))]


def rewrite(source, name, values):
    items = [f"{value:.1f}" for value in values]
    rows = [", ".join(items[start:start + 9]) for start in range(0, len(items), 9)]
    listing = f"{name} = [" + (",\n" + " " * (len(name) + 4)).join(rows) + "]\n"
    text, count = re.subn(rf"^{name} = \[[^\]]*\]\n", listing, source, count=1, flags=re.M)
    if count != 1:
        raise TrimError(f"no list {name} in scripts/mvc_netlist.py")
    return text


def extracted_deck():
    """The ramp deck with the copier's extracted netlist in place of its schematic."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise TrimError("PDK_ROOT is not set")
    steps = [["magic", "-dnull", "-noconsole", "-rcfile", f"{kit}/sky130A/libs.tech/magic/sky130A.magicrc",
              "layout/sprowl_mvc.tcl"],
             ["signoff", "extract", "signoff/sprowl_mvc.toml", "sprowl_mvc"]]
    for command in steps:
        proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if proc.returncode != 0:
            raise TrimError(f"{' '.join(command[:1] + command[-1:])} failed: {(proc.stdout + proc.stderr)[-500:]}")
    schematic = ".include $ROOT/spice/sprowl_mvc.spice"
    text = DECK.read_text()
    if schematic not in text:
        raise TrimError(f"{DECK.name} does not include the copier's schematic")
    deck = ROOT / "build" / "mvc_trim" / DECK.name
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text.replace(schematic, ".include $ROOT/build/extracted/sprowl_mvc.spice"))
    return deck


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--extracted", action="store_true")
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args(argv)
    block = load("block")
    netlist = load("mvc_netlist")
    try:
        block.run(extracted_deck() if args.extracted else DECK, args.corner, args.temp)
        folder = ROOT / "build" / "blocks" / DECK.stem / f"{args.corner}_{args.temp:g}"
        errors = node_errors(read(folder / "mvc_dc.txt"), read(folder / "mvc_ramp.txt"))
    except (block.DeckError, TrimError) as error:
        print(f"mvc_trim: {error}", file=sys.stderr)
        return 1
    view = "extracted" if args.extracted else "schematic"
    print(f"| node | tap error (mV) | copy error (mV) |  ({args.corner}, {args.temp:g} C, 0.1 V/ms, {view})")
    print("|---|---|---|")
    for k in range(1, STEPS):
        print(f"| {k} | {errors['tap'][k]:+.2f} | {errors['copy'][k]:+.2f} |")
    if args.write:
        taps, copies = netlist.node_totals()
        source = (ROOT / "scripts" / "mvc_netlist.py").read_text()
        source = rewrite(source, "TAP_TRIM", new_trims(netlist.TAP_TRIM, taps, errors["tap"]))
        source = rewrite(source, "COPY_TRIM", new_trims(netlist.COPY_TRIM, copies, errors["copy"]))
        original = (ROOT / "scripts" / "mvc_netlist.py").read_text()
        (ROOT / "scripts" / "mvc_netlist.py").write_text(source)
        try:
            load("mvc_netlist").main(["mvc_netlist"])
        except ValueError as error:
            (ROOT / "scripts" / "mvc_netlist.py").write_text(original)
            print(f"mvc_trim: trims left as they were: {error}", file=sys.stderr)
            return 1
        print("trims written to scripts/mvc_netlist.py and spice/sprowl_mvc.spice typed out again")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
