"""Full-wave rectifier as two half-wave lines with their own gains and intercepts.

The sourcing half conducts above x_pos with gain_pos, the sinking half below x_neg with gain_neg.
The offset is the mid-point of the two intercepts and the dead zone their distance, as the
rectifier_dc bench defines them. Each half's output stops growing at its full-scale current, given
as the swing at the coupling node beyond its intercept (clip_pos, clip_neg).
"""
import math

import numpy as np
from scipy import special

PHASES = 2048        # points over one tone cycle when noise is added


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


def _clipped_half_wave(amplitude, threshold, clip):
    mean = half_wave_mean(amplitude, threshold)
    if math.isfinite(clip):
        mean -= half_wave_mean(amplitude, threshold + clip)
    return mean


def _gaussian_excess(level, sigma):
    """E[max(level + n, 0)] for n of zero mean and deviation sigma, elementwise."""
    ratio = level / sigma
    return level * special.ndtr(ratio) + sigma * np.exp(-ratio ** 2 / 2) / math.sqrt(2 * math.pi)


def _noisy_half_wave(amplitude, threshold, clip, sigma):
    theta = 2 * math.pi * (np.arange(PHASES) + 0.5) / PHASES
    level = amplitude * np.sin(theta) - threshold
    mean = _gaussian_excess(level, sigma)
    if math.isfinite(clip):
        mean -= _gaussian_excess(level - clip, sigma)
    return float(mean.mean())


def rectified_mean(amplitude, offset=0.0, dead_zone=0.0, gain_pos=1.0, gain_neg=1.0, sigma=0.0,
                   clip_pos=math.inf, clip_neg=math.inf):
    """Mean rectifier output above its pedestal for a tone of the given amplitude at the coupling
    node, with Gaussian noise of deviation sigma added to it."""
    if not all(np.isfinite([amplitude, offset, dead_zone, gain_pos, gain_neg, sigma])):
        raise ModelError("every parameter must be a finite number")
    if gain_pos <= 0 or gain_neg <= 0:
        raise ModelError("half-wave gains must be positive")
    if sigma < 0 or not clip_pos > 0 or not clip_neg > 0:
        raise ModelError("noise must not be negative and full scale must be positive")
    x_pos, x_neg = intercepts(offset, dead_zone)
    if sigma == 0:
        return (gain_pos * _clipped_half_wave(amplitude, x_pos, clip_pos)
                + gain_neg * _clipped_half_wave(amplitude, -x_neg, clip_neg))
    return (gain_pos * _noisy_half_wave(amplitude, x_pos, clip_pos, sigma)
            + gain_neg * _noisy_half_wave(amplitude, -x_neg, clip_neg, sigma))
