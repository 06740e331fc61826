"""Full-wave rectifier as two half-wave lines with their own gains and intercepts.

The sourcing half conducts above x_pos with gain_pos, the sinking half below x_neg with gain_neg.
The offset is the mid-point of the two intercepts and the dead zone their distance, as the
rectifier_dc bench defines them.
"""
import math

import numpy as np


class ModelError(ValueError):
    """Parameters that the equations can't take."""


def half_wave_mean(amplitude, threshold):
    """Mean over a cycle of max(A sin(theta) - a, 0)."""
    if amplitude < 0:
        raise ModelError("amplitude must not be negative")
    if threshold >= amplitude:
        return 0.0
    if threshold <= -amplitude:
        return -threshold
    return (math.sqrt(amplitude ** 2 - threshold ** 2) - threshold * math.acos(threshold / amplitude)) / math.pi


def intercepts(offset, dead_zone):
    """x_pos and x_neg from the offset and dead zone."""
    return offset + dead_zone / 2, offset - dead_zone / 2


def rectified_mean(amplitude, offset=0.0, dead_zone=0.0, gain_pos=1.0, gain_neg=1.0):
    """Mean rectifier output above its pedestal for a tone of the given amplitude at the coupling node."""
    if not all(np.isfinite([amplitude, offset, dead_zone, gain_pos, gain_neg])):
        raise ModelError("every parameter must be a finite number")
    if gain_pos <= 0 or gain_neg <= 0:
        raise ModelError("half-wave gains must be positive")
    x_pos, x_neg = intercepts(offset, dead_zone)
    return gain_pos * half_wave_mean(amplitude, x_pos) + gain_neg * half_wave_mean(amplitude, -x_neg)
