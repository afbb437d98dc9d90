"""Fits of the model's parameters to simulated spectra and responses."""

import math

import numpy as np
from scipy.optimize import least_squares

from lwmodel import ModelError


def _band(frequencies, values, low, high, least=8):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values)
    if frequencies.shape != values.shape:
        raise ModelError("frequencies and values differ in length")
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("frequencies must rise")
    inside = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(inside) < least:
        raise ModelError(f"fewer than {least} points between {low:g} and {high:g} Hz")
    if not np.all(np.isfinite(values[inside])) or np.any(np.abs(values[inside]) == 0):
        raise ModelError("values must be finite and nonzero")
    return frequencies[inside], values[inside]


def white_and_flicker(frequencies, density, low=10.0, high=20e3):
    """Fit white * sqrt(1 + corner/f) to a noise density in V/rtHz.

    Returns (white, corner, rms misfit in dB), the misfit in the density.
    """
    f, density = _band(frequencies, density, low, high)
    measured = 20 * np.log10(np.abs(density))

    def misfit(x):
        white, corner = np.exp(x)
        return 20 * np.log10(white) + 10 * np.log10(1 + corner / f) - measured

    start = [math.log(np.min(np.abs(density))), math.log(math.sqrt(low * high))]
    found = least_squares(misfit, start, method="lm")
    if not found.success:
        raise ModelError(f"the noise fit did not converge: {found.message}")
    white, corner = np.exp(found.x)
    return float(white), float(corner), float(np.sqrt(np.mean(found.fun ** 2)))


def band_pass(frequencies, response, low=1e-3, high=50e3):
    """Fit gain * (s/wh)/(1 + s/wh)/(1 + s/wl) to a response's magnitude.

    Returns (gain, high-pass corner, low-pass corner, rms misfit in dB).
    """
    f, response = _band(frequencies, response, low, high)
    measured = 20 * np.log10(np.abs(response))

    def misfit(x):
        gain, corner, pole = np.exp(x)
        s = 1j * f
        model = gain * (s / corner) / (1 + s / corner) / (1 + s / pole)
        return 20 * np.log10(np.abs(model)) - measured

    peak = float(np.max(np.abs(response)))
    start = [math.log(peak), math.log(f[np.argmax(measured > measured.max() - 3)]),
             math.log(f[len(f) - 1 - np.argmax(measured[::-1] > measured.max() - 3)])]
    found = least_squares(misfit, start, method="lm")
    if not found.success:
        raise ModelError(f"the response fit did not converge: {found.message}")
    gain, corner, pole = np.exp(found.x)
    if not low < corner < pole:
        raise ModelError(f"fitted corners out of order: {corner:g} Hz and {pole:g} Hz")
    return float(gain), float(corner), float(pole), float(np.sqrt(np.mean(found.fun ** 2)))


def at(frequencies, values, frequency):
    """A real value interpolated on a log frequency axis."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ModelError(f"{frequency:g} Hz lies outside the sweep")
    return float(np.interp(math.log(frequency), np.log(frequencies), np.asarray(values, dtype=float)))
