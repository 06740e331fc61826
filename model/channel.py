"""The whole channel from piezo voltage to averaged output, on parameters fitted at one corner."""
import dataclasses
import math

import numpy as np

from model import averager, bandpass, noise, preamp
from model.rectifier import ModelError

TONE_HZ = 10.0
AVERAGE_AFTER_S = 25.0


@dataclasses.dataclass(frozen=True)
class Parameters:
    # preamp
    c_sensor: float
    c_input: float
    c_feedback: float
    c_sum: float
    highpass_hz: float
    dc_gain: float
    pole_hz: float
    # bandpass
    g_input: float
    g_damp: float
    g_loop: float
    c1: float
    c2: float
    excess_pole_hz: float
    # coupling into the rectifier
    coupling_share: float
    coupling_hz: float
    # rectifier
    offset: float
    dead_zone: float
    gain_pos: float
    gain_neg: float
    pedestal: float
    clip_pos: float
    clip_neg: float
    # averager
    averager_offset: float
    tau: float
    # input-referred noise density at the piezo
    noise_hz: tuple
    noise_density: tuple

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, tuple) else (value,)
            if not values or not all(isinstance(item, (int, float)) and math.isfinite(item) for item in values):
                raise ModelError(f"parameter {field.name} must be a finite number, not {value!r}")

    @classmethod
    def from_dict(cls, values):
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**{name: tuple(values[name]) if isinstance(values[name], list) else values[name]
                      for name in names})

    def as_dict(self):
        return {name: list(value) if isinstance(value, tuple) else value
                for name, value in dataclasses.asdict(self).items()}


def preamp_gain(p, frequency):
    return preamp.gain(frequency, p.c_sensor, p.c_input, p.c_feedback, p.c_sum, p.highpass_hz, p.dc_gain, p.pole_hz)


def bandpass_gain(p, frequency):
    return bandpass.gain(frequency, p.g_input, p.g_damp, p.g_loop, p.c1, p.c2, p.excess_pole_hz)


def coupling_gain(p, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return p.coupling_share * s / (s + 2 * np.pi * p.coupling_hz)


def filter_gain(p, frequency):
    """Filter output over the piezo voltage."""
    return preamp_gain(p, frequency) * bandpass_gain(p, frequency)


def filter_amplitude(p, amplitude, frequency=TONE_HZ):
    return amplitude * float(np.abs(filter_gain(p, frequency)))


def noise_sigma(p):
    """Deviation of the noise at the coupling node, from the input density through the model's gain."""
    frequency = np.asarray(p.noise_hz)
    return noise.rms(frequency, p.noise_density, filter_gain(p, frequency) * coupling_gain(p, frequency))


def _rectifier_terms(p, noisy):
    return {"sigma": noise_sigma(p) if noisy else 0.0, "clip_pos": p.clip_pos, "clip_neg": p.clip_neg}


def rise(p, amplitude, frequency=TONE_HZ, seconds=AVERAGE_AFTER_S, noisy=False):
    """Averaged output less its zero-input value, seconds after release, for a piezo tone."""
    coupled = filter_amplitude(p, amplitude, frequency) * float(np.abs(coupling_gain(p, frequency)))
    return averager.averaged_rise(coupled, p.offset, p.dead_zone, p.gain_pos, p.gain_neg, p.tau, seconds,
                                  **_rectifier_terms(p, noisy))


def zero_level(p, noisy=False):
    """Settled zero-input level of out above vref."""
    return averager.zero_input_level(p.pedestal, p.offset, p.dead_zone, p.gain_pos, p.gain_neg, p.averager_offset,
                                     **_rectifier_terms(p, noisy))


def error_percent(p, amplitude, frequency=TONE_HZ, noisy=False):
    """rise against 2/pi of the filter amplitude, as the channel bench reads it."""
    return 100 * (rise(p, amplitude, frequency, noisy=noisy)
                  / (2 / math.pi * filter_amplitude(p, amplitude, frequency)) - 1)


def step_response(p, before, after, times, frequency=TONE_HZ, noisy=False):
    """out above vref after the tone steps from one settled amplitude to another at time zero."""
    if not before >= 0 or not after >= 0:
        raise ModelError("amplitudes must not be negative")
    settled = {level: rise(p, level, frequency, math.inf, noisy) if level > 0 else 0.0 for level in (before, after)}
    times = np.asarray(times, float)
    share = 1 - np.exp(-np.clip(times, 0, None) / p.tau)
    return zero_level(p, noisy) + settled[before] + (settled[after] - settled[before]) * share
