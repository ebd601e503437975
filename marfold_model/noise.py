"""Output noise of marfold from the error amplifier's input-referred noise.

ngspice's devices are silent in transient, so every figure here is an estimate
from a .noise run of the error amplifier, shaped by the loop.
"""

import numpy as np
from scipy.integrate import trapezoid


def output_density(input_density, gain, divider):
    """e_out(f) = e_in(f) |T / (1 + T)| / |beta|, the loop's closed-loop gain from FB to VOUT."""
    return np.asarray(input_density) * np.abs(gain / (1 + gain)) / np.abs(divider)


def integrated(frequency, density, low=10.0, high=1e5):
    """sqrt of the integral of e^2 df from f_low to f_high, trapezoids on the given points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 2 or frequency[band][0] > low * 1.01 or frequency[band][-1] < high * 0.99:
        raise ValueError("noise density does not span the integration band")
    return float(np.sqrt(trapezoid(density[band] ** 2, frequency[band])))
