"""Figures taken from ngspice waveforms: tone amplitude, THD, averaged-output error, band edges."""
import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked of it."""


class Waveforms(dict):
    """Columns by name; a missing column is a MeasureError."""

    def __missing__(self, name):
        raise MeasureError(f"no column {name}")


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: no vector names on the first line")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise MeasureError(f"{path}: expected {len(names)} columns of data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return Waveforms((name, data[:, index]) for index, name in enumerate(names))


def resample(time, value, start, stop, points):
    """Evenly spaced samples of a waveform over [start, stop)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def whole_cycles(time, value, frequency, cycles, end=None, points_per_cycle=200):
    """The last whole cycles of a tone before end (default: the end of the run), evenly resampled."""
    stop = time[-1] if end is None else end
    return resample(time, value, stop - cycles / frequency, stop, cycles * points_per_cycle)


def tone_amplitude(time, value, frequency, cycles, end=None):
    """Peak amplitude of the tone at frequency, by a least-squares fit over whole cycles.

    The fit carries an offset and a linear drift, so a DC level that is still settling does not
    leak into the tone.
    """
    grid, samples = whole_cycles(time, value, frequency, cycles, end)
    phase = 2 * math.pi * frequency * grid
    drift = grid - grid.mean()
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid), drift])
    (sine, cosine, _, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(sine, cosine)


def tone_phasors(time, value, frequencies, start, stop, points=8000):
    """Complex amplitudes P of the tones in a multitone, value = sum of Re(P exp(j 2 pi f t)), by a
    least-squares fit over [start, stop) together with an offset and a linear drift."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.size == 0 or np.any(frequencies <= 0) or len(set(frequencies)) != frequencies.size:
        raise MeasureError("tone frequencies must be positive and distinct")
    if np.min(frequencies) * (stop - start) < 1:
        raise MeasureError(f"the window of {stop - start:g} s holds less than one cycle of the lowest tone")
    grid, samples = resample(time, value, start, stop, points)
    phase = 2 * math.pi * np.outer(grid, frequencies)
    drift = grid - grid.mean()
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid), drift])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    count = frequencies.size
    return solution[:count] - 1j * solution[count:2 * count]


def thd_percent(time, value, frequency, cycles, harmonics=9, end=None):
    """Total harmonic distortion over whole cycles, harmonics 2 to harmonics + 1.

    The harmonics are fitted by least squares together with an offset and a linear drift, so a DC
    level that is still settling does not spread over them as a sawtooth would in an FFT.
    """
    grid, samples = whole_cycles(time, value, frequency, cycles, end)
    if 2 * (harmonics + 1) >= len(grid) / cycles:
        raise MeasureError("too few points per cycle for the harmonics asked")
    phase = 2 * math.pi * frequency * grid
    columns = [np.ones_like(grid), grid - grid.mean()]
    for order in range(1, harmonics + 2):
        columns += [np.sin(order * phase), np.cos(order * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    amplitudes = np.hypot(fit[2::2], fit[3::2])
    if amplitudes[0] <= 0:
        raise MeasureError("no tone at the fundamental")
    return 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


def value_at(time, value, instant):
    """A waveform's value at one instant, by linear interpolation."""
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, value))


def falling_edge(time, value):
    """Instant of a waveform's first fall through the midpoint of its range, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    middle = 0.5 * (value.max() + value.min())
    if not value.max() > value.min():
        raise MeasureError("a flat waveform has no edge")
    falls = np.flatnonzero((value[:-1] >= middle) & (value[1:] < middle))
    if not len(falls):
        raise MeasureError("the waveform never falls through its midpoint")
    index = falls[0]
    share = (value[index] - middle) / (value[index] - value[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def average_error_percent(average, zero_input, amplitude):
    """Averaged output less its zero-input value, against 2/pi of the filter-output amplitude."""
    if amplitude <= 0:
        raise MeasureError("filter-output amplitude must be positive")
    return 100 * ((average - zero_input) / (2 / math.pi * amplitude) - 1)


def band_edges(frequency, magnitude):
    """Lower and upper -3 dB frequencies about the peak of a magnitude response (log interpolation)."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise MeasureError("magnitude response needs rising frequencies and positive magnitudes")
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / math.sqrt(2)

    def crossing(indices):
        for previous, index in zip(indices, indices[1:]):
            if magnitude[index] < level <= magnitude[previous]:
                share = (math.log(magnitude[previous]) - math.log(level)) / (
                    math.log(magnitude[previous]) - math.log(magnitude[index]))
                return math.exp(math.log(frequency[previous]) + share * (
                    math.log(frequency[index]) - math.log(frequency[previous])))
        raise MeasureError("the response does not fall 3 dB below its peak on this side")

    return crossing(list(range(peak, -1, -1))), crossing(list(range(peak, len(frequency))))


def worst(values, target=0.0):
    """The value farthest from target; the first of equals."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=lambda value: abs(value - target))
