"""Charge amplifier: the piezo's capacitance in series with Cin into the summing node, Cf with its
pseudo-resistor in feedback, and an amplifier of finite, single-pole gain."""
import numpy as np


def open_loop_gain(frequency, dc_gain, pole_hz):
    return dc_gain / (1 + 1j * np.asarray(frequency) / pole_hz)


def series_capacitance(c_sensor, c_input):
    return c_sensor * c_input / (c_sensor + c_input)


def gain(frequency, c_sensor, c_input, c_feedback, c_sum, highpass_hz, dc_gain, pole_hz):
    """Output over the piezo voltage.

    The pseudo-resistor is the conductance that puts the feedback corner at highpass_hz, and c_sum
    is the summing node's own capacitance, which lowers the feedback factor.
    """
    s = 2j * np.pi * np.asarray(frequency)
    c_series = series_capacitance(c_sensor, c_input)
    feedback = (s + 2 * np.pi * highpass_hz) * c_feedback
    amplifier = open_loop_gain(frequency, dc_gain, pole_hz)
    return -s * c_series / (feedback + (s * c_series + feedback + s * c_sum) / amplifier)


def loop_gain(frequency, c_sensor, c_input, c_feedback, c_sum, dc_gain, pole_hz):
    """Amplifier gain times the feedback factor Cf/(Cs*Cin/(Cs+Cin) + Cf + Csum), above the corner."""
    c_series = series_capacitance(c_sensor, c_input)
    return open_loop_gain(frequency, dc_gain, pole_hz) * c_feedback / (c_series + c_feedback + c_sum)
