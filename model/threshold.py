"""Each code's threshold from the reference, the copier's error, the comparator's trip and the divider."""

import math

import numpy as np

LADDER_UNITS = 18
FIRST_COPY = 9
CODES = range(8)
RAMP_V_PER_S = 100.0


class ModelError(Exception):
    pass


def nominal(code):
    return 0.9 + 0.1 * code


def share(v2, code):
    """Ideal copy of a code, v2 (9 + code) / 18."""
    return v2 * (FIRST_COPY + code) / LADDER_UNITS


def threshold(ratio, v2, code, copier_error, offset):
    """Supply at the trip: D (s(code) + copier error + comparator offset)."""
    return ratio * (share(v2, code) + copier_error + offset)


def solve(code, ratio, v2, copier_error, offset, tolerance=1e-7, passes=50):
    """Threshold of one code, where ratio, v2 and copier_error are functions of the supply.

    The terms are taken at the supply where the trip happens, so we iterate from the nominal
    threshold. Each term moves far less than the supply, so a few passes settle it.
    """
    supply = nominal(code)
    for _ in range(passes):
        found = threshold(ratio(supply), v2(supply), code, copier_error(supply), offset)
        if not math.isfinite(found):
            raise ModelError(f"code {code}: the threshold is not finite")
        if abs(found - supply) < tolerance:
            return found
        supply = found
    raise ModelError(f"code {code}: the threshold did not settle in {passes} passes")


def band_rms(frequency, density, low, high):
    """RMS of a noise density in V/sqrt(Hz) from low to high, trapezoids in power on the given points.

    The band's ends are interpolated in log frequency. A band outside the spectrum fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ModelError("a noise spectrum needs matching frequency and density columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("a noise spectrum value is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise frequencies must be positive and rising")
    if np.any(density < 0):
        raise ModelError("a noise density is negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ModelError(f"band {low:.4g} to {high:.4g} Hz is outside the spectrum, "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    power = density ** 2
    logs = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(np.log(grid), logs, power)
    return float(math.sqrt(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))


def noise_band(supply):
    """Band that the 0.1 V/ms ramp shows the comparator's noise in, for a trip at this supply.

    Noise slower than the ramp from 0 V to the trip stands still during one power-up, and so
    belongs to that power-up's offset; we start the band there. The first stage's own response
    ends the band, so the output noise is integrated to far above its pole.
    """
    if supply <= 0:
        raise ModelError("the trip supply must be positive")
    return RAMP_V_PER_S / supply, 10e6


def input_noise(frequency, output_density, input_density, supply):
    """Comparator noise at its input, in V rms: the stage's output noise over the ramp's band,
    referred to the input by the stage's gain at the band's low end."""
    low, high = noise_band(supply)
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if output_density.shape != frequency.shape or input_density.shape != frequency.shape:
        raise ModelError("a noise spectrum needs matching columns")
    gains = np.divide(output_density, input_density, out=np.full_like(output_density, np.nan),
                      where=input_density > 0)
    gain = float(np.interp(math.log(low), np.log(frequency), gains)) if frequency[0] <= low else math.nan
    if not math.isfinite(gain) or gain <= 0:
        raise ModelError("no gain at the noise band's low end")
    return band_rms(frequency, output_density, low, high) / gain
