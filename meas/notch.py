#------------------------------------------------------------------------------
# notch.py  Notch frequency, depth and passband gains from an AC sweep
#------------------------------------------------------------------------------
import numpy as np

from .wrdata import DataError


def _interpolate(frequency, response, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{at:g} Hz lies outside the sweep")
    log_f = np.log(frequency)
    real = np.interp(np.log(at), log_f, response.real)
    imag = np.interp(np.log(at), log_f, response.imag)
    return complex(real, imag)


def gain_db(frequency, response, at):
    return 20 * np.log10(abs(_interpolate(frequency, response, at)))


def minimum(frequency, response, points=5):
    """Frequency and magnitude of the response's minimum, refined off the grid.

    A complex quadratic in frequency is fitted through the points around the
    lowest sample, and its magnitude is minimised between them.
    """
    magnitude = np.abs(response)
    lowest = int(np.argmin(magnitude))
    half = points // 2
    if lowest < half or lowest > len(frequency) - 1 - half:
        raise DataError("minimum at the edge of the sweep")
    window = slice(lowest - half, lowest + half + 1)
    f_local = frequency[window]
    centre = frequency[lowest]
    scale = f_local[-1] - f_local[0]
    x = (f_local - centre) / scale
    coefficients = np.polyfit(x, response[window], 2)

    fine = np.linspace(x[0], x[-1], 20001)
    values = np.abs(np.polyval(coefficients, fine))
    best = int(np.argmin(values))
    return centre + fine[best] * scale, float(values[best])


def notch_figures(frequency, response):
    """Figures of one AC sweep of the filter (frequency in Hz, response complex)."""
    f_notch, floor = minimum(frequency, response)
    gain_1m = gain_db(frequency, response, 1e6)
    return {
        "fnotch_mhz": f_notch / 1e6,
        "depth_db": gain_1m - 20 * np.log10(floor),
        "gain_1m_db": gain_1m,
        "gain_50m_db": gain_db(frequency, response, 50e6),
        "rej_10m_db": gain_1m - gain_db(frequency, response, 10e6),
    }
