"""Least-squares fits of the model's small-signal parameters to simulated responses.

Each fit matches the complex logarithm of the response, so magnitude and phase weigh alike at
every frequency, and reports its residual in dB. A fit that misses by more than MOST_DB fails.
"""
import numpy as np
from scipy import optimize

from model import bandpass, preamp
from model.rectifier import ModelError

MOST_DB = 0.5
DB_PER_NEPER = 20 / np.log(10)


def _residual(model, measured):
    ratio = np.log(model / measured)
    return np.concatenate([ratio.real, ratio.imag])


def _solve(residual, start, bounds, what):
    result = optimize.least_squares(residual, start, bounds=bounds, x_scale="jac", max_nfev=2000)
    if not result.success:
        raise ModelError(f"{what}: the fit did not converge ({result.message})")
    misfit = DB_PER_NEPER * np.sqrt(np.mean(result.fun ** 2))
    if misfit > MOST_DB:
        raise ModelError(f"{what}: the fit misses the simulation by {misfit:.3g} dB rms")
    return result.x, float(misfit)


def _response(frequency, measured, what):
    frequency, measured = np.asarray(frequency, float), np.asarray(measured, complex)
    if frequency.ndim != 1 or frequency.shape != measured.shape or frequency.size < 8:
        raise ModelError(f"{what}: needs matching frequency and response lists of eight points or more")
    if not np.all(np.isfinite(measured)) or np.any(measured == 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{what}: the response must be finite and non-zero, on rising frequencies")
    return frequency, measured


def amplifier(frequency, measured):
    """dc_gain and pole_hz of a single-pole amplifier."""
    frequency, measured = _response(frequency, measured, "amplifier")
    start = [np.log(np.abs(measured[0])), np.log(frequency[np.argmin(np.abs(np.abs(measured) - np.abs(measured[0]) / np.sqrt(2)))])]

    def residual(x):
        return _residual(preamp.open_loop_gain(frequency, np.exp(x[0]), np.exp(x[1])), measured)

    x, misfit = _solve(residual, start, (-np.inf, np.inf), "amplifier")
    return {"dc_gain": float(np.exp(x[0])), "pole_hz": float(np.exp(x[1]))}, misfit


def preamp_feedback(frequency, measured, c_sensor, c_input, dc_gain, pole_hz):
    """c_feedback, c_sum and highpass_hz of the charge amplifier, its amplifier already fitted."""
    frequency, measured = _response(frequency, measured, "preamp")
    series = preamp.series_capacitance(c_sensor, c_input)
    middle = np.abs(measured).max()

    def residual(x):
        c_feedback, c_sum, highpass_hz = x[0] * 1e-12, x[1] * 1e-12, x[2]
        return _residual(preamp.gain(frequency, c_sensor, c_input, c_feedback, c_sum, highpass_hz, dc_gain, pole_hz),
                         measured)

    start = [1e12 * series / middle, 1.0, 0.1]
    x, misfit = _solve(residual, start, ([1e-3, 0.0, 1e-4], [1e3, 1e3, 1e2]), "preamp")
    return {"c_feedback": float(x[0] * 1e-12), "c_sum": float(x[1] * 1e-12), "highpass_hz": float(x[2])}, misfit


def bandpass_transconductances(frequency, measured, c1, c2):
    """g_input, g_damp, g_loop and excess_pole_hz of the Gm-C bandpass on its two capacitors."""
    frequency, measured = _response(frequency, measured, "bandpass")
    peak = frequency[np.argmax(np.abs(measured))]
    guess = 1e12 * 2 * np.pi * peak * np.sqrt(c1 * c2)

    def residual(x):
        return _residual(bandpass.gain(frequency, *(1e-12 * x[:3]), c1, c2, x[3]), measured)

    # the excess pole has local minima far above the band, so the fit starts from three of them
    fits = []
    for start in (1.0, 2.5, 10.0):
        try:
            fits.append(_solve(residual, [guess, guess, guess, start * frequency[-1]], (1e-3, 1e6), "bandpass"))
        except ModelError as error:
            failure = error
    if not fits:
        raise failure
    x, misfit = min(fits, key=lambda found: found[1])
    return {"g_input": float(x[0] * 1e-12), "g_damp": float(x[1] * 1e-12), "g_loop": float(x[2] * 1e-12),
            "excess_pole_hz": float(x[3])}, misfit


def coupling(frequency, measured):
    """coupling_share and coupling_hz of the capacitive coupling with its pseudo-resistor."""
    frequency, measured = _response(frequency, measured, "coupling")

    def residual(x):
        s = 2j * np.pi * frequency
        return _residual(x[0] * s / (s + 2 * np.pi * x[1]), measured)

    x, misfit = _solve(residual, [float(np.abs(measured[-1])), 0.05], ([1e-3, 1e-5], [2.0, 1e2]), "coupling")
    return {"coupling_share": float(x[0]), "coupling_hz": float(x[1])}, misfit
