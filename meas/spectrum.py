#------------------------------------------------------------------------------
# spectrum.py  Harmonic distortion from a coherent record
#------------------------------------------------------------------------------
import numpy as np

from .wrdata import DataError


def harmonic_dbc(time, signal, fundamental, cycles, harmonic=3, samples=4096):
    """Harmonic level relative to the fundamental, over the last `cycles` periods.

    The record is resampled on a uniform grid of exactly `cycles` periods, so
    every harmonic falls on a bin and no window is needed.
    """
    span = cycles / fundamental
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise DataError("record shorter than the requested cycles")
    grid = time[-1] - span + np.arange(samples) * span / samples
    uniform = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(uniform - uniform.mean())
    if harmonic * cycles >= len(spectrum):
        raise DataError("too few samples for that harmonic")
    carrier = abs(spectrum[cycles])
    if carrier == 0:
        raise DataError("no fundamental")
    return 20 * np.log10(abs(spectrum[harmonic * cycles]) / carrier)


def largest_line_dbc(time, signal, span, reference_peak, samples=4096):
    """Largest line of the last `span` seconds, in dB against a sine of `reference_peak`.

    `span` must hold whole periods of every line, so each falls on a bin.
    The mean is left out.
    """
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise DataError("record shorter than the requested span")
    grid = time[-1] - span + np.arange(samples) * span / samples
    uniform = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(uniform - uniform.mean())
    peaks = 2 * np.abs(spectrum[1:samples // 2]) / samples
    return 20 * np.log10(peaks.max() / reference_peak)
