#------------------------------------------------------------------------------
# loop.py  Phase margin of a loop gain
#------------------------------------------------------------------------------
import numpy as np

from .wrdata import DataError


def phase_margin(frequency, loop_gain):
    """Unity-gain frequency and phase margin in degrees of T(f).

    The loop gain is taken with the sign convention T = -returned / injected,
    so a stable loop has T near +|T| at low frequency. Where |T| crosses unity
    more than once, the smallest margin of all crossings is returned.
    """
    magnitude = np.abs(loop_gain)
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > np.pi / 2:
        raise DataError("loop gain starts with positive feedback; check the sign")
    above = magnitude >= 1
    if not above[0]:
        raise DataError("loop gain below unity at the lowest frequency")
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) == 0:
        raise DataError("loop gain never falls below unity")
    results = []
    for index in crossings:
        log_m = np.log(magnitude[index:index + 2])
        share = log_m[0] / (log_m[0] - log_m[1])
        log_f = np.log(frequency[index:index + 2])
        f_unity = float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180 + np.degrees(angle)
        results.append((margin, f_unity))
    margin, f_unity = min(results)
    return f_unity, float(margin)
