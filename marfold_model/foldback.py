"""Current limit and foldback of marfold's two-mirror limiter."""

import numpy as np


def cap_current(n_sense, v_threshold, r_sense):
    """First mirror's cap, I_cap = N * V_TH / R_S."""
    return n_sense * v_threshold / r_sense


def fold_level(vout, slope, offset):
    """Second mirror's level, V_LEVEL = a * VOUT + V_off."""
    return slope * np.asarray(vout, dtype=float) + offset


def fold_current(n_fold, vout, slope, offset, r_fold):
    """Fold line, I_fold(VOUT) = N_F * (a * VOUT + V_off) / R_F."""
    return n_fold * fold_level(vout, slope, offset) / r_fold


def limit_current(cap, fold):
    """The limit is whichever mirror acts first, min(I_cap, I_fold)."""
    return np.minimum(cap, fold)


def short_circuit_current(n_fold, short_factor, offset, r_fold):
    """I_sc = k_sc * N_F * V_off / R_F, with k_sc the pass-to-sense ratio at VOUT = 0 over N_F."""
    return short_factor * n_fold * offset / r_fold


def load_line(vout, r_load):
    """Current of a resistive load, VOUT / R_L."""
    return np.asarray(vout, dtype=float) / r_load


def restart_margin(vout, limit, r_load):
    """Least margin of the limit over the load line, min(I_lim(VOUT) - VOUT / R_L)."""
    return float(np.min(np.asarray(limit) - load_line(vout, r_load)))


def onset_error_pct(model, transistors):
    """Largest magnitude of (I_model - I_transistors) / I_transistors over the supplies, in %."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ValueError("model and transistor onsets must pair up")
    if np.any(~np.isfinite(model)) or np.any(~np.isfinite(transistors)) or np.any(transistors <= 0):
        raise ValueError("an onset is missing or not positive")
    return float(np.max(np.abs(model - transistors) / transistors) * 100)


def power_level(vin, vout, vsg, r_power, i_zero, r_drop):
    """Power-limit variant's level, POWER = R_P (I_0 - I_D / 4) with I_D = max(VIN - VOUT - VSG, 0) / R_D."""
    drop_current = np.maximum(np.asarray(vin, dtype=float) - vout - vsg, 0) / r_drop
    return r_power * (i_zero - drop_current / 4)


def power_limit_current(n_sense, v_threshold, r_sense, level):
    """Power-limit variant's cap, I_lim = N min(V_TH, POWER) / R_S."""
    return n_sense * np.minimum(v_threshold, level) / r_sense
