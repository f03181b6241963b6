"""Model bench: the block decks and the whole IP at signoff's corner, and the model against the transistors.

Run by signoff as a command bench (python3 -m model.bench), with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. Figures are printed as 'name = number'.
"""

import concurrent.futures
import os
import sys
from pathlib import Path

from model import decks, terms, threshold
from model.threshold import CODES, ModelError
from sprowl import measure
from sprowl.measure import MeasureError

BLOCKS = ["reference", "noise", "copier", "comparator"]
COPIER_COLUMNS = [f"v(vdd{code})" for code in CODES] + [f"v(vsel{code})" for code in CODES]
COMPARATOR_COLUMNS = [name for code in CODES
                      for name in (f"v(vdd{code})", f"v(x{code}.vdiv)", f"v(x{code}.vsel)", f"v(pg{code})")]
WHOLE_COLUMNS = [name for code in CODES for name in (f"v(vdd{code})", f"v(pg{code})")]
FAILURES = (ModelError, MeasureError, decks.DeckError, KeyError, OSError)


def simulate_blocks(folder, values):
    for name in BLOCKS:
        decks.run(name, folder, values)
    return read_blocks(folder)


def read_blocks(folder):
    folder = Path(folder)
    reference = terms.reference(decks.ramp_table(folder / "reference.txt", ["v(vdd)", "v(v2)"]))
    copier = terms.copier_errors(decks.ramp_table(folder / "copier.txt", COPIER_COLUMNS), reference)
    comparators = terms.comparators(decks.ramp_table(folder / "comparator.txt", COMPARATOR_COLUMNS))
    noise = {code: decks.noise_table(folder / f"noise{code}.txt") for code in CODES}
    return reference, copier, comparators, noise


def predict(reference, copier, comparators, noise):
    """Each code's threshold and its terms at that threshold, in volts."""
    rows = {}
    for code in CODES:
        comparator = comparators[code]
        level = threshold.solve(code, comparator["ratio"], reference, copier[code], comparator["offset"])
        spectrum = noise[code]
        ratio = comparator["ratio"](level)
        rows[code] = {
            "threshold": level,
            "v2": reference(level),
            "copier_error": copier[code](level),
            "offset": comparator["offset"],
            "ratio": ratio,
            "noise": ratio * threshold.input_noise(spectrum["frequency"], spectrum["onoise_spectrum"],
                                                   spectrum["inoise_spectrum"], level),
        }
    return rows


def simulate_whole(folder, values):
    decks.run("whole", folder, values)
    return transistor_thresholds(Path(folder) / "whole.txt")


def transistor_thresholds(path):
    table = decks.ramp_table(path, WHOLE_COLUMNS)
    found = {}
    for code in CODES:
        release = measure.release(table["time"], table[f"v(vdd{code})"], table[f"v(pg{code})"])
        if release is None:
            raise ModelError(f"{path}: code {code} is not released")
        found[code] = release[1]
    return found


def differences(rows, thresholds):
    """Model less transistors for each code, in volts, and the largest magnitude."""
    if set(rows) != set(CODES) or set(thresholds) != set(CODES):
        raise ModelError("the model and the transistors need every code")
    errors = {code: rows[code]["threshold"] - thresholds[code] for code in CODES}
    return errors, max(abs(error) for error in errors.values())


def emit(name, value):
    print(f"{name} = {value:.6g}")


def report(rows, thresholds):
    errors, worst = differences(rows, thresholds)
    print("# model terms at each code's threshold; the noise is an estimate from .noise, not a simulation")
    for code in CODES:
        row = rows[code]
        emit(f"v2_code{code}_mv", 1e3 * row["v2"])
        emit(f"copier_error_code{code}_mv", 1e3 * row["copier_error"])
        emit(f"offset_code{code}_mv", 1e3 * row["offset"])
        emit(f"ratio_code{code}", row["ratio"])
        emit(f"noise_estimate_code{code}_mv_rms", 1e3 * row["noise"])
        emit(f"model_threshold_code{code}_v", row["threshold"])
        emit(f"transistor_threshold_code{code}_v", thresholds[code])
        emit(f"model_error_code{code}_mv", 1e3 * errors[code])
    emit("worst_error_mv", 1e3 * worst)


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"model.bench: {', '.join(missing)} not set; run it from signoff", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "ROOT": str(decks.ROOT)}

    # two simulations at once: the whole IP beside the blocks in turn
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            whole = pool.submit(simulate_whole, folder, values)
            blocks = pool.submit(simulate_blocks, folder, values)
            rows = predict(*blocks.result())
            thresholds = whole.result()
        report(rows, thresholds)
    except FAILURES as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
