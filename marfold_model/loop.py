"""Regulation loop of marfold as a product of block transfer functions."""

import numpy as np


def ota_gain(s, gm, r_out, c_out, r_lag, c_lag):
    """A(s) = gm * (r_o || 1/(s C_o) || (R_lag + 1/(s C_lag)))."""
    admittance = 1 / r_out + s * c_out + 1 / (r_lag + 1 / (s * c_lag))
    return gm / admittance


def driver_gain(s, gain, f_gate):
    """H(s) = -H_0 / (1 + s / (2 pi f_g)), the CS stage into the gate diode with its gate pole."""
    return -gain / (1 + s / (2 * np.pi * f_gate))


def output_impedance(s, r_pass, r_load, c_load, esr):
    """Z_L(s) = r_o,pass || R_L || (ESR + 1/(s C_L))."""
    return 1 / (1 / r_pass + 1 / r_load + 1 / (esr + 1 / (s * c_load)))


def pass_gain(s, gm_pass, r_pass, r_load, c_load, esr):
    """G(s) = -gm_pass * Z_L(s), from the pass gate to VOUT."""
    return -gm_pass * output_impedance(s, r_pass, r_load, c_load, esr)


def feedback_factor(s, beta, f_zero, f_pole):
    """beta(s) = beta_0 (1 + s/(2 pi f_z)) / (1 + s/(2 pi f_p)), the divider with its feed-forward capacitor."""
    return beta * (1 + s / (2 * np.pi * f_zero)) / (1 + s / (2 * np.pi * f_pole))


def loop_gain(s, ota, driver, output, divider):
    """T(s) = -beta(s) A(s) H(s) G(s) with each block's signed transfer, positive at DC."""
    return -ota * driver * output * divider


def crossover_and_margin(frequency, gain):
    """Unity-gain frequency and phase margin, 180 + angle(T) at the first fall through |T| = 1."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise ValueError("the loop gain does not cross unity in the band")
    upper = below[0]
    lower = upper - 1
    weight = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    f_unity = np.exp(np.log(frequency[lower]) + weight * (np.log(frequency[upper]) - np.log(frequency[lower])))
    phase = np.unwrap(np.angle(gain))
    phase_unity = phase[lower] + weight * (phase[upper] - phase[lower])
    margin = 180 + np.degrees(phase_unity)
    margin = (margin + 180) % 360 - 180
    return float(f_unity), float(margin)
