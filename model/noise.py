"""Output noise from an input-referred spectral density and a transfer function."""
import numpy as np

from model.rectifier import ModelError


def rms(frequency, density, transfer):
    """Deviation of the output: the square root of the integral of density^2 |transfer|^2 over
    the given frequencies (V/sqrt(Hz) in, V out)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("noise needs matching frequency and density lists of two points or more")
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise density must be finite and not negative, on rising frequencies")
    power = density ** 2 * np.abs(np.asarray(transfer)) ** 2
    return float(np.sqrt(np.trapezoid(power, frequency)))
