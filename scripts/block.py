#!/usr/bin/env python3
"""Run one block deck of tb/blocks at one corner and print its figures.

    python3 scripts/block.py tb/blocks/cmp_ramp.spice --corner ss --temp 0 [--vdd 1.8] [--seed 7]

The deck includes corner.spice, which this script writes into the deck's own run folder
(build/blocks/DECK/CORNER_TEMP) with the kit's section from $PDK_ROOT, the temperature, the
supply parameter vdd and the simulator options, and it reaches project files through $ROOT.
With --seed, the control variable seed is defined for the deck's own setseed.
Figures are the lines 'name = number' that the deck echoes. A deck that fails, prints no
figure or prints a figure that is not a finite number makes this script exit with 1.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm")
OPTIONS = ".option gmin=1e-15 abstol=1e-15 reltol=1e-4"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DeckError(RuntimeError):
    pass


def corner_header(corner, temp, vdd):
    if corner not in CORNERS:
        raise DeckError(f"unknown corner {corner}; one of {', '.join(CORNERS)}")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise DeckError("PDK_ROOT is not set")
    library = Path(kit) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise DeckError(f"no kit library at {library}")
    lines = [f"* {corner}, {temp} C, vdd {vdd} V", f".lib {library} {corner}", f".temp {temp}",
             f".param vdd={vdd}", OPTIONS]
    return "\n".join(lines) + "\n"


def figures(log):
    """Every 'name = value' line of an ngspice log; a value that is not a finite number fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DeckError(f"figure {name} is not a number: {text}")
        if not math.isfinite(value):
            raise DeckError(f"figure {name} is {text}")
        found[name] = value
    return found


def run(deck, corner, temp, vdd=1.8, seed=None, timeout=1800):
    deck = Path(deck).resolve()
    text = deck.read_text()
    if "corner.spice" not in text:
        raise DeckError(f"{deck.name} does not include corner.spice")
    label = f"{corner}_{temp:g}" + (f"_seed{seed}" if seed is not None else "")
    folder = ROOT / "build" / "blocks" / deck.stem / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_header(corner, temp, vdd))
    (folder / deck.name).write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT))
    command = ["ngspice", "-b", deck.name]
    if seed is not None:
        command[1:1] = ["-D", f"seed={seed}"]
    try:
        proc = subprocess.run(command, cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck.name} at {label}: no result within {timeout} s")
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0:
        raise DeckError(f"{deck.name} at {label}: ngspice exited with {proc.returncode}, see {folder}/run.log")
    if re.search(r"^Error|simulation interrupted|Timestep too small", log, flags=re.M | re.I):
        raise DeckError(f"{deck.name} at {label}: ngspice reported an error, see {folder}/run.log")
    found = figures(proc.stdout)
    if not found:
        raise DeckError(f"{deck.name} at {label}: no figure printed")
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    try:
        found = run(args.deck, args.corner, args.temp, args.vdd, args.seed)
    except (DeckError, OSError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
