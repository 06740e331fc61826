"""Gm-C bandpass: g_input charges C1 on the output, g_damp loads it, and the lowpass loop of
g_int into C2 and g_fb back to the output sets the centre. g_loop is the geometric mean of g_int
and g_fb, the only way the two enter. Above the band the response falls faster than the biquad's,
from the transconductors' own poles and the rectifier's input, which bootstraps less as its loop
gain falls; one real pole at excess_pole_hz stands for both up to 40 Hz."""
import numpy as np


def gain(frequency, g_input, g_damp, g_loop, c1, c2, excess_pole_hz=np.inf):
    s = 2j * np.pi * np.asarray(frequency)
    biquad = s * g_input / c1 / (s ** 2 + s * g_damp / c1 + g_loop ** 2 / (c1 * c2))
    return biquad / (1 + s / (2 * np.pi * excess_pole_hz))


def centre_hz(g_loop, c1, c2):
    return g_loop / (2 * np.pi * np.sqrt(c1 * c2))


def quality(g_damp, g_loop, c1, c2):
    return g_loop / g_damp * np.sqrt(c1 / c2)
