#!/usr/bin/env python3
"""Run one block deck of tb/blocks at one corner and print its figures.

    python3 scripts/block.py tb/blocks/cmp_ramp.spice --corner ss --temp 0 [--vdd 1.8] [--seed 7] [--param rate=10]

The deck includes corner.spice, which this script writes into the deck's own run folder
(build/blocks/DECK/CORNER_TEMP) with the kit's section from $PDK_ROOT, the temperature, the
supply parameter vdd, the simulator options and the copier's junction models (scripts/junctions.py),
and it reaches project files through $ROOT.
With --seed, the control variable seed is defined for the deck's own setseed, and each --param
NAME=VALUE is placed after the deck's own .param lines, so that it wins.
Figures are the lines 'name = number' that the deck echoes. A deck that fails, prints no
figure or prints a figure that is not a finite number makes this script exit with 1.
"""

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm")

# A process corner crossed with a capacitor corner, as PROCESS-capCAP (ss-caplow, ff-caphigh),
# is built from the kit's own parameter and model files, since its library has no such section.
CROSSED = re.compile(r"^(tt|ss|ff|sf|fs)-cap(low|high|nom)$")
CROSSED_FILES = ["continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 "corners/{process}.spice", "corners/{process}/specialized_cells.spice"]
OPTIONS = ".option gmin=1e-15 abstol=1e-15 reltol=1e-4"
SIMULATOR_ERROR = re.compile(r"^(Error|ERROR)\b[^=]*$|simulation interrupted|Timestep too small", flags=re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DeckError(RuntimeError):
    pass


def junction_models():
    """Path of the copier's junction models, written afresh from the kit."""
    spec = importlib.util.spec_from_file_location("junctions", ROOT / "scripts" / "junctions.py")
    junctions = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(junctions)
    if junctions.main(quiet=True) != 0:
        raise DeckError("could not write the junction models")
    return junctions.TARGET


def corner_header(corner, temp, vdd):
    crossed = CROSSED.match(corner)
    if corner not in CORNERS and not crossed:
        raise DeckError(f"unknown corner {corner}; one of {', '.join(CORNERS)}, or a process crossed "
                        f"with a capacitor corner such as ss-caplow")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise DeckError("PDK_ROOT is not set")
    library = Path(kit) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise DeckError(f"no kit library at {library}")
    if crossed:
        process, cap = crossed.groups()
        kit_lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        for name in CROSSED_FILES:
            path = library.parent / name.format(process=process, cap=cap)
            if not path.is_file():
                raise DeckError(f"no kit file {path}")
            kit_lines.append(f".include {path}")
    else:
        kit_lines = [f".lib {library} {corner}"]
    lines = [f"* {corner}, {temp} C, vdd {vdd} V"] + kit_lines + [
        f".include {junction_models()}", f".temp {temp}", f".param vdd={vdd}", OPTIONS]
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


def with_parameters(text, parameters):
    """The deck with .param lines for the given values placed after its own, so that they win."""
    if not parameters:
        return text
    lines = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    for marker in (r"^\.control\b", r"^\.end\s*$"):
        match = re.search(marker, text, flags=re.M | re.I)
        if match:
            return text[:match.start()] + lines + text[match.start():]
    raise DeckError("the deck has neither a .control block nor an .end line")


def run(deck, corner, temp, vdd=1.8, seed=None, timeout=1800, parameters=None, label=None):
    deck = Path(deck).resolve()
    text = deck.read_text()
    if "corner.spice" not in text:
        raise DeckError(f"{deck.name} does not include corner.spice")
    text = with_parameters(text, parameters)
    label = label or (f"{corner}_{temp:g}" + (f"_seed{seed}" if seed is not None else "")
                      + "".join(f"_{name}{value}" for name, value in (parameters or {}).items()))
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
    if SIMULATOR_ERROR.search(log):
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
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    try:
        parameters = dict(item.split("=", 1) for item in args.param)
    except ValueError:
        print("block: --param takes NAME=VALUE", file=sys.stderr)
        return 1
    try:
        found = run(args.deck, args.corner, args.temp, args.vdd, args.seed, parameters=parameters)
    except (DeckError, OSError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
