"""Block parameters fitted to the fixture's AC transfers."""

import numpy as np
from scipy.optimize import least_squares

from . import loop


def _fit(model, data, frequency, guess):
    s = 2j * np.pi * frequency

    def residual(logs):
        ratio = np.log(model(s, *np.exp(logs)) / data)
        return np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])

    start = np.log(guess)
    with np.errstate(all="ignore"):
        result = least_squares(residual, start, bounds=(start - 9, start + 9), max_nfev=4000)
    if not result.success:
        raise ValueError(f"fit did not converge: {result.message}")
    return np.exp(result.x), float(np.sqrt(np.mean(result.fun ** 2)))


def ota(frequency, gain, r_lag):
    """gm, r_o, C_o and C_lag of the error amplifier from A(jw) = v(DRIVE)/v(FB), with R_lag as drawn.

    A(s) scales as gm, 1/r_o, 1/R_lag and the capacitors together, so one of them is taken from
    the netlist's own resistor.
    """
    band = frequency < 2e6
    middle = abs(gain[np.argmin(abs(frequency - 1e5))])

    def model(s, gm, r_out, c_out, c_lag):
        return loop.ota_gain(s, gm, r_out, c_out, r_lag, c_lag)

    guess = [middle / r_lag, 100 * r_lag, 1e-12, 1e-10]
    values, error = _fit(model, -gain[band], frequency[band], guess)
    parameters = dict(zip(["gm", "r_out", "c_out", "c_lag"], values))
    parameters["r_lag"] = r_lag
    return {key: parameters[key] for key in ["gm", "r_out", "c_out", "r_lag", "c_lag"]}, error


def driver(frequency, gain):
    """H_0 and the gate pole f_g from H(jw) = v(GATE)/v(DRIVE)."""
    band = frequency < 1e7
    guess = [abs(gain[0]), 3e5]
    values, error = _fit(loop.driver_gain, gain[band], frequency[band], guess)
    return dict(zip(["gain", "f_gate"], values)), error


def output(frequency, gain, r_load, c_load, esr):
    """gm_pass and r_o,pass from G(jw) = v(VOUT)/v(GATE), with the load, C_L and ESR as placed."""
    band = frequency < 1e6

    def model(s, gm_pass, r_pass):
        return loop.pass_gain(s, gm_pass, r_pass, r_load, c_load, esr)

    guess = [abs(gain[0]) / min(r_load, 1e4), 1e3]
    values, error = _fit(model, gain[band], frequency[band], guess)
    return dict(zip(["gm_pass", "r_pass"], values)), error


def divider(frequency, gain):
    """beta_0 and the feed-forward zero and pole from beta(jw) = v(FBD)/v(VOUT)."""
    band = frequency < 3e7
    guess = [abs(gain[0]), 1e6, 3e6]
    values, error = _fit(loop.feedback_factor, gain[band], frequency[band], guess)
    return dict(zip(["beta", "f_zero", "f_pole"], values)), error
