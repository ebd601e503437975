"""VOUT error of marfold from its loop gain and device areas."""

import numpy as np
from scipy.integrate import trapezoid


def systematic_offset(v_feedback, v_reference, beta):
    """VOUT error from the loop's own offset, (V_FB - V_SS) / beta."""
    return (v_feedback - v_reference) / beta


def output_resistance(beta, ota_gain, driver_gain, gm_pass):
    """Closed-loop output resistance, R_out = 1 / (beta A_0 H_0 gm_pass)."""
    return 1 / (beta * ota_gain * driver_gain * gm_pass)


def load_regulation(currents, resistances):
    """VOUT change over the load range, the integral of R_out(I) dI."""
    return float(trapezoid(resistances, currents))


def line_regulation(delta_vin, r_load_total, r_pass, loop_gain_dc):
    """VOUT change for a VIN step, dVIN (Z_L / r_o,pass) / (1 + T_0)."""
    return delta_vin * (r_load_total / r_pass) / (1 + loop_gain_dc)


def pelgrom_sigma(coefficient, width, length, count=1):
    """Threshold mismatch of one device, A_VT / sqrt(W L m)."""
    return coefficient / np.sqrt(width * length * count)


def offset_sigma(pair_sigma, load_sigma, load_weight):
    """Input offset sigma of the pair and its loads, sqrt(2 (s_pair^2 + (w s_load)^2))."""
    return float(np.sqrt(2 * (pair_sigma ** 2 + (load_weight * load_sigma) ** 2)))
