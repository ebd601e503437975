"""Pass-to-sense ratios from the fixture that forces VOUT and the pass gate."""

import numpy as np


def ratio(pass_current, sense_voltage, resistance):
    """Pass-to-sense ratio, N = I_P / (V_S / R)."""
    return np.asarray(pass_current) * resistance / np.asarray(sense_voltage)


def ratio_at(pass_current, n_curve, current):
    """N read off a sweep at one pass current, by interpolation in the pass current."""
    order = np.argsort(pass_current)
    return float(np.interp(current, np.asarray(pass_current)[order], np.asarray(n_curve)[order]))


def self_consistent_cap(pass_current, n_curve, v_threshold, r_sense, rounds=8):
    """I_cap = N(I_cap) * V_TH / R_S, solved by fixed-point iteration from N = 500."""
    cap = 500 * v_threshold / r_sense
    for _ in range(rounds):
        cap = ratio_at(pass_current, n_curve, cap) * v_threshold / r_sense
    return cap


def self_consistent_fold(pass_current, n_curve, level, r_fold, rounds=8):
    """I_fold = N_F(I_fold) * V_LEVEL / R_F at one VOUT, solved the same way."""
    fold = 500 * level / r_fold
    for _ in range(rounds):
        fold = ratio_at(pass_current, n_curve, fold) * level / r_fold
    return fold
