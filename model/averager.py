"""First-order averager and the averaged-output error of the channel."""
import math

from model import rectifier


def settled_share(seconds, tau):
    """Share of a step that a first-order follower has covered after the given time."""
    if tau <= 0:
        raise rectifier.ModelError("time constant must be positive")
    return 1 - math.exp(-seconds / tau)


def averaged_error_percent(amplitude, offset, dead_zone, gain_pos, gain_neg, tau, seconds=25.0):
    """Averaged output less its zero-input value, seconds after release, against 2/pi of the amplitude.

    The averager starts from the zero-input level, which precharge sets, and its own offset
    cancels in the difference.
    """
    if amplitude <= 0:
        raise rectifier.ModelError("amplitude must be positive")
    rise = (rectifier.rectified_mean(amplitude, offset, dead_zone, gain_pos, gain_neg)
            - rectifier.rectified_mean(0.0, offset, dead_zone, gain_pos, gain_neg))
    return 100 * (rise * settled_share(seconds, tau) / (2 / math.pi * amplitude) - 1)


def zero_input_level(pedestal, offset, dead_zone, gain_pos, gain_neg, averager_offset):
    """Zero-input level of out above vref: the pedestal, a rectified input offset and the averager's own."""
    return pedestal + rectifier.rectified_mean(0.0, offset, dead_zone, gain_pos, gain_neg) + averager_offset
