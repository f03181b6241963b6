#!/usr/bin/env python3
"""Draw the datasheet's plots into doc/ from the run folders of a whole sign-off run.

    build/venv-doc/bin/python scripts/datasheet_plots.py [SPEC_FOLDER [MORE_SPEC_FOLDERS ...]]

SPEC_FOLDER is the spec/ folder that `signoff run signoff/sprowl.toml` leaves, by default
build/signoff/sprowl/spec. The model's thresholds come from its bench in that folder (tt) and in
the spec/ folders of any `signoff sim ... model --corner C` runs given after it. The datasheet
says which runs they were.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = [("tt", "tt, 27 C"), ("ss_cold", "ss, 0 C"), ("ff_hot", "ff, 70 C")]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(RuntimeError):
    pass


def figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: '{line}' is not a number")
    return found


def need(found, name, where):
    if name not in found:
        raise PlotError(f"{where}: no {name}")
    return found[name]


def table(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    names = lines[0].split()
    data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    return {name: data[:, index] for index, name in enumerate(names)}


def model_runs(folders):
    """Model thresholds by corner, from the command.log of every model bench in the folders."""
    found = {}
    for folder in folders:
        for corner, _ in CORNERS:
            log = folder / "model" / corner / "command.log"
            if log.exists():
                values = figures(log)
                found[corner] = [need(values, f"model_threshold_code{code}_v", log) for code in range(8)]
    if "tt" not in found:
        raise PlotError("no model bench at tt in " + ", ".join(str(folder) for folder in folders))
    return found


def thresholds(spec, model):
    import matplotlib.pyplot as plt
    codes = np.arange(8)
    nominal = 0.9 + 0.1 * codes
    fig, ax = plt.subplots(figsize=(5.0, 3.4))
    ax.axhline(0.0, color="0.6", linestyle=":")
    for (corner, label), colour in zip(CORNERS, ("C0", "C1", "C3")):
        log = spec / "ramp_slow" / corner / "post.log"
        found = figures(log)
        measured = np.array([need(found, f"threshold_code{code}_v", log) for code in codes])
        ax.plot(codes, 1e3 * (measured - nominal), "o-", color=colour, markersize=4, label=f"transistors, {label}")
        if corner in model:
            ax.plot(codes, 1e3 * (np.array(model[corner]) - nominal), "x--", color=colour, label=f"model, {label}")
    ax.set_xlabel("code")
    ax.set_ylabel("threshold less nominal, 0.1 V/ms (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    return fig


def drift(spec):
    import matplotlib.pyplot as plt
    temperatures = [0, 10, 20, 30, 40, 50, 60, 70]
    fig, ax = plt.subplots(figsize=(5.0, 3.4))
    for (corner, _), label, colour in zip(CORNERS, ("tt", "ss", "ff"), ("C0", "C1", "C3")):
        log = spec / "drift" / corner / "post.log"
        found = figures(log)
        values = [1e3 * need(found, f"code4_threshold_{celsius}c_v", log) for celsius in temperatures]
        slope = need(found, "code4_mv_per_c", log)
        ax.plot(temperatures, values, "o-", color=colour, markersize=4, label=f"{label} process, {slope:.2f} mV/C")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("code 4 threshold (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    return fig


def release(spec):
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(7.0, 3.0))
    for ax, bench, title, scale in zip(axes, ("ramp_slow", "ramp_fast"), ("0.1 V/ms", "10 V/ms"), (1e3, 1e3)):
        data = table(spec / bench / "tt" / "ramp.txt")
        for name in ("time", "v(vdd4)", "v(pg4)"):
            if name not in data:
                raise PlotError(f"{bench}/tt/ramp.txt has no {name}")
        ax.plot(scale * data["time"], data["v(vdd4)"], label="vdd")
        ax.plot(scale * data["time"], data["v(pg4)"], label="pg")
        ax.set_title(f"code 4, {title}, tt, 27 C", fontsize=9)
        if bench == "ramp_fast":
            ax.set_xlim(0, 2)
        ax.set_xlabel("time (ms)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    return fig


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "sprowl" / "spec"
    try:
        model = model_runs([spec] + [Path(folder) for folder in argv[2:]])
        plots = {"datasheet_thresholds.png": thresholds(spec, model),
                 "datasheet_drift.png": drift(spec),
                 "datasheet_release.png": release(spec)}
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for name, fig in plots.items():
        fig.savefig(ROOT / "doc" / name, dpi=110)
        print(f"doc/{name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
