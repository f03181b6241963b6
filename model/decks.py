"""Deck templates of tb/model/ filled in and run by ngspice in a run folder."""

import re
import subprocess
from pathlib import Path

from sprowl import measure

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "tb" / "model"

# Every ramp deck stops at 1.75 V on the 0.1 V/ms ramp, above code 7's window.
STOP = 17.5e-3
RAMP_STEP = 10e-6
NOISE_STOP = 10e6
NOISE_STEP = 1e3

# the settings of signoff's own .spiceinit that change how the kit is read
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
PLACEHOLDER = re.compile(r"@([A-Z]+)@")
SIMULATOR_ERROR = re.compile(r"^\s*(Error|ERROR)\b|simulation interrupted|[Tt]imestep too small"
                             r"|could not find a valid modelname|run simulation\(s\) aborted", flags=re.M)


class DeckError(Exception):
    pass


def fill(text, values):
    """A template with each @NAME@ replaced; a name without a value fails."""
    def value(match):
        name = match.group(1)
        if name not in values:
            raise DeckError(f"no value for @{name}@")
        return str(values[name])
    return PLACEHOLDER.sub(value, text)


def run(name, folder, values, timeout=1800):
    """Fill tb/model/NAME.spice, run it in folder and return its log."""
    folder = Path(folder)
    template = TEMPLATES / f"{name}.spice"
    try:
        text = fill(template.read_text(), dict(values, STOP=f"{STOP * 1e3:g}m"))
    except OSError as error:
        raise DeckError(f"cannot read {template}: {error}")
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}: no result within {timeout} s")
    except OSError as error:
        raise DeckError(f"{name}: cannot start ngspice: {error}")
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {proc.returncode}, see {folder / (name + '.log')}")
    found = SIMULATOR_ERROR.search(log)
    if found:
        raise DeckError(f"{name}: ngspice reported '{found.group(0).strip()}', see {folder / (name + '.log')}")
    return log


def ramp_table(path, columns):
    return measure.read_table(path, ["time"] + columns, STOP, RAMP_STEP)


def noise_table(path):
    return measure.read_table(path, ["frequency", "onoise_spectrum", "inoise_spectrum"], NOISE_STOP, NOISE_STEP)
