"""First-order averager and the averaged-output error of the channel."""
import math

from model import rectifier


def settled_share(seconds, tau):
    """Share of a step that a first-order follower has covered after the given time."""
    if not tau > 0:
        raise rectifier.ModelError("time constant must be positive")
    return 1 - math.exp(-seconds / tau)


def averaged_rise(amplitude, offset, dead_zone, gain_pos, gain_neg, tau, seconds=25.0, **rectifier_terms):
    """Averaged output less its zero-input value, seconds after release, for a tone of the given
    amplitude at the coupling node.

    The averager starts from the zero-input level, which precharge sets, and its own offset
    cancels in the difference. rectifier_terms are the noise and full-scale terms of
    rectifier.rectified_mean.
    """
    if not amplitude > 0:
        raise rectifier.ModelError("amplitude must be positive")
    terms = (offset, dead_zone, gain_pos, gain_neg)
    rise = (rectifier.rectified_mean(amplitude, *terms, **rectifier_terms)
            - rectifier.rectified_mean(0.0, *terms, **rectifier_terms))
    return rise * settled_share(seconds, tau)


def averaged_error_percent(amplitude, offset, dead_zone, gain_pos, gain_neg, tau, seconds=25.0):
    """averaged_rise against 2/pi of the amplitude."""
    rise = averaged_rise(amplitude, offset, dead_zone, gain_pos, gain_neg, tau, seconds)
    return 100 * (rise / (2 / math.pi * amplitude) - 1)


def zero_input_level(pedestal, offset, dead_zone, gain_pos, gain_neg, averager_offset, **rectifier_terms):
    """Zero-input level of out above vref: the pedestal, a rectified input offset (and noise) and
    the averager's own offset."""
    return (pedestal + rectifier.rectified_mean(0.0, offset, dead_zone, gain_pos, gain_neg, **rectifier_terms)
            + averager_offset)
