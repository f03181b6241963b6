"""Model terms from the waveforms of the block decks in tb/model/."""

import numpy as np

from model.threshold import CODES, ModelError, share
from sprowl import measure

# The comparator's output means nothing until its bias is up
TRIP_FROM = 0.75


class Ramp:
    """A signal against the rising supply of one ramp, read where the supply first reaches a level."""

    def __init__(self, time, supply, signal):
        self.time, self.supply, self.signal = measure._check(time, supply, signal)

    def __call__(self, level):
        return measure.value_at_supply(self.time, self.supply, self.signal, level)


class CopierError:
    """Selected copy on the ramp less the ideal share of the unloaded reference at the same supply.

    Taking the share from the reference deck puts the ladder's load on v2 into the copier's error,
    so that s(code) plus this error is the selected copy itself.
    """

    def __init__(self, time, supply, vsel, v2, code):
        self.copy = Ramp(time, supply, vsel)
        self.v2 = v2
        self.code = code

    def __call__(self, level):
        return self.copy(level) - share(self.v2(level), self.code)


def after(time, supply, *signals, level=TRIP_FROM):
    """The waveforms from the first instant the supply reaches level."""
    time, supply, *signals = measure._check(time, supply, *signals)
    reached = np.nonzero(supply >= level)[0]
    if len(reached) == 0:
        raise ModelError(f"the supply never reaches {level} V")
    start = reached[0]
    return [time[start:], supply[start:]] + [signal[start:] for signal in signals]


def comparator_trip(time, supply, vdiv, vsel, pg):
    """Supply at the release of pg on the ramp, and vdiv - vsel there.

    That difference is the comparator's offset with its own delay and the output stage's. pg must
    make exactly one rising edge after the supply reaches 0.75 V, and settle high.
    """
    time, supply, vdiv, vsel, pg = after(time, supply, vdiv, vsel, pg)
    edges = measure.transitions(time, supply, pg)
    found = measure.release(time, supply, pg)
    if len(edges) != 1 or found is None:
        raise ModelError(f"pg makes {len(edges)} transitions on the ramp, not one rising edge")
    instant, level = found
    offset = float(np.interp(instant, time, vdiv) - np.interp(instant, time, vsel))
    return level, offset


def divider_ratio(time, supply, vdiv):
    """D = vdd / vdiv on the ramp, from 0.75 V up."""
    time, supply, vdiv = after(time, supply, vdiv)
    if np.any(vdiv <= 0):
        raise ModelError("vdiv is not positive above 0.75 V")
    return Ramp(time, supply, supply / vdiv)


def reference(table):
    return Ramp(table["time"], table["v(vdd)"], table["v(v2)"])


def copier_errors(table, v2):
    return {code: CopierError(table["time"], table[f"v(vdd{code})"], table[f"v(vsel{code})"], v2, code)
            for code in CODES}


def comparators(table):
    """Trip supply, offset and divider ratio of each code's comparator."""
    found = {}
    for code in CODES:
        columns = [table[f"v(vdd{code})"], table[f"v(x{code}.vdiv)"], table[f"v(x{code}.vsel)"]]
        try:
            level, offset = comparator_trip(table["time"], *columns, table[f"v(pg{code})"])
        except ModelError as error:
            raise ModelError(f"code {code}: {error}")
        found[code] = {"trip": level, "offset": offset,
                       "ratio": divider_ratio(table["time"], columns[0], columns[1])}
    return found
