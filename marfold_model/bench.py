"""The command bench `model`: block runs at one corner, the model, and one transistor onset run.

Run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. Prints `name = number` lines and writes
model.json into SIGNOFF_DIR for the make targets.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, error, fit, foldback, loop, noise, sense

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SUPPLIES = (3.0, 5.5)
LOADS = (100e-6, 1e-3, 10e-3, 50e-3)
ESR_ENDS = (0.02, 0.5)
C_LOAD = 1e-6
ONSET_VOUT = 0.95 * 1.8
SHORT_LOAD = 36.0

# The cap comparator acts on CAPG about this far below VIN. Its pull-up is a little short of
# half its tail and the fast path leaks when hot, so it trips up to 30 mV below V_TH.
CAPG_DROP = 1.0

# Threshold mismatch of the kit's 5 V devices (continuous models), in V um
AVT_NATIVE = 6e-3
AVT_PMOS = 12e-3


def limiter_parameters(folder, header, netlist_text, netlist):
    """R_S, R_F and R_lag from the core's own resistors, then N, N_F, V_TH, the cap's trip point and the level line at each VIN."""
    core = blocks.flatten(netlist_text, "ldo_core")
    lag = blocks.net_named(core, "xota.lag", "xota_lag")
    level = blocks.net_named(core, "xlimiter.level", "xlimiter_level")
    capg = blocks.net_named(core, "xlimiter.capg", "xlimiter_capg")
    lines = (blocks.resistor_network(core, "s1", tag="rs") + blocks.resistor_network(core, "s2", tag="rf")
             + blocks.resistor_network(core, lag, "drive", tag="rlag"))
    log = blocks.run(DECKS / "resistors.sp", folder, "resistors", header=header,
                     resistors="\n".join(lines))
    r_sense, r_fold = blocks.printed(log, "r_s"), blocks.printed(log, "r_f")
    r_lag = blocks.printed(log, "r_lag")

    supplies = {}
    for vin in SUPPLIES:
        name = f"sense_{vin:.1f}".replace(".", "v")
        blocks.run(DECKS / "sense.sp", folder, name, header=header, netlist=netlist, root=ROOT, vin=vin, level=level)
        sweeps = blocks.sense_sweep(Path(folder) / f"sense_{name}.txt")
        vouts = np.array([sweep["vout"] for sweep in sweeps])
        levels = np.array([np.mean(sweep["level"]) for sweep in sweeps])
        slope, offset = np.polyfit(vouts, levels, 1)
        threshold = float(np.mean(sweeps[0]["threshold"]))
        log = blocks.run(DECKS / "trip.sp", folder, f"trip_{vin:.1f}".replace(".", "v"), header=header,
                         netlist=netlist, root=ROOT, vin=vin, capg=capg, hold=vin - CAPG_DROP)
        if blocks.printed(log, "blank_v") > 0.5:
            raise blocks.BlockError(f"trip at VIN {vin} V: fold blanking still on")
        trip = blocks.printed(log, "trip_v")
        curves = []
        for sweep in sweeps:
            current = sweep["current"]
            keep = current > 1e-3
            curves.append({
                "vout": sweep["vout"],
                "current": current[keep],
                "n_sense": sense.ratio(current[keep], sweep["sense"][keep], r_sense),
                "n_fold": sense.ratio(current[keep], sweep["fold"][keep], r_fold),
                "level": float(np.mean(sweep["level"])),
            })
        supplies[vin] = {"threshold": threshold, "trip": trip, "slope": slope, "offset": offset, "curves": curves}
    return r_sense, r_fold, r_lag, supplies


def limiter_model(r_sense, r_fold, supply):
    """Cap, fold line and onset at one VIN from the block figures."""
    onset_curve = supply["curves"][0]
    cap = sense.self_consistent_cap(onset_curve["current"], onset_curve["n_sense"], supply["trip"], r_sense)
    n_sense = cap * r_sense / supply["trip"]
    vouts, folds, n_folds = [], [], []
    for curve in supply["curves"]:
        level = foldback.fold_level(curve["vout"], supply["slope"], supply["offset"])
        fold = sense.self_consistent_fold(curve["current"], curve["n_fold"], level, r_fold)
        vouts.append(curve["vout"])
        folds.append(fold)
        n_folds.append(fold * r_fold / level)
    order = np.argsort(vouts)
    vouts, folds, n_folds = np.array(vouts)[order], np.array(folds)[order], np.array(n_folds)[order]
    limit = foldback.limit_current(cap, folds)
    n_fold_top = n_folds[-1]
    short_factor = n_folds[0] / n_fold_top
    fold_onset = float(np.interp(ONSET_VOUT, vouts, folds))
    return {
        "cap_ma": cap * 1e3,
        "n_sense": n_sense,
        "n_fold": n_fold_top,
        "short_factor": short_factor,
        "isc_ma": foldback.short_circuit_current(n_fold_top, short_factor, supply["offset"], r_fold) * 1e3,
        "onset_ma": float(foldback.limit_current(cap, fold_onset)) * 1e3,
        "margin_ma": foldback.restart_margin(vouts, limit, SHORT_LOAD) * 1e3,
        "vout": vouts.tolist(),
        "fold_ma": (folds * 1e3).tolist(),
        "limit_ma": (limit * 1e3).tolist(),
        "slope": supply["slope"],
        "offset_v": supply["offset"],
        "threshold_v": supply["threshold"],
        "trip_v": supply["trip"],
    }


def transistor_onsets(folder, header, netlist):
    onsets = {}
    for vin in SUPPLIES:
        name = f"onset_{vin:.1f}".replace(".", "v")
        log = blocks.run(DECKS / "onset.sp", folder, name, header=header, netlist=netlist, root=ROOT, vin=vin)
        onsets[vin] = blocks.printed(log, "onset_ma")
    return onsets


def loop_model(folder, header, netlist, vin, r_lag):
    """Block fits and the loop gain at each load, both ESR ends, and the input-referred noise."""
    points = []
    for load in LOADS:
        name = f"{load * 1e3:g}ma".replace(".", "p")
        r_load = 1.8 / load
        fields = dict(header=header, netlist=netlist, root=ROOT, vin=vin, esr=ESR_ENDS[0], load=r_load)
        blocks.run(DECKS / "loop_op.sp", folder, f"op_{name}", **fields)
        op = blocks.nodeset(Path(folder) / f"op_op_{name}.raw", Path(folder) / f"nodeset_{name}.inc")
        blocks.run(DECKS / "loop_ac.sp", folder, name, **fields)
        data = blocks.ac_blocks(Path(folder) / f"blocks_{name}.raw")
        frequency = data["frequency"]
        ota, ota_error = fit.ota(frequency, data["drive"] / data["forward"], r_lag)
        driver, driver_error = fit.driver(frequency, data["gate"] / data["drive"])
        output, output_error = fit.output(frequency, data["output"] / data["gate"], r_load, C_LOAD, ESR_ENDS[0])
        divider, divider_error = fit.divider(frequency, data["returned"] / data["output"])
        s = 2j * np.pi * frequency
        margins = {}
        for esr in ESR_ENDS:
            gain = loop.loop_gain(
                s,
                loop.ota_gain(s, *ota.values()) * -1,
                loop.driver_gain(s, *driver.values()),
                loop.pass_gain(s, output["gm_pass"], output["r_pass"], r_load, C_LOAD, esr),
                loop.feedback_factor(s, *divider.values()),
            )
            margins[esr] = loop.crossover_and_margin(frequency, gain)
        measured = -data["returned"] / data["forward"]
        point = {
            "load_a": load, "ota": ota, "driver": driver, "output": output, "divider": divider,
            "fit_rms": max(ota_error, driver_error, output_error, divider_error),
            "pm_model_deg": {str(esr): margins[esr][1] for esr in ESR_ENDS},
            "fu_model_hz": {str(esr): margins[esr][0] for esr in ESR_ENDS},
            "pm_blocks_deg": loop.crossover_and_margin(frequency, measured)[1],
            "v_fb": op["v(fb)"], "v_ss": op["v(xdut.ss)"], "v_out": op["v(vout)"],
        }
        if load in (1e-3, 50e-3):
            noise_frequency, density = blocks.noise_density(Path(folder) / f"noise_{name}.raw")
            closed = np.interp(noise_frequency, frequency, np.abs(measured / (1 + measured)))
            beta = np.interp(noise_frequency, frequency, np.abs(loop.feedback_factor(2j * np.pi * frequency, *divider.values())))
            output_density = density * closed / beta
            point["noise"] = {"frequency": noise_frequency.tolist(), "input": density.tolist(),
                              "output": output_density.tolist(),
                              "rms_uv": noise.integrated(noise_frequency, output_density) * 1e6}
        points.append(point)
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m marfold_model.bench")
    parser.add_argument("--no-loop", action="store_true", help="limiter only")
    arguments = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner_vin = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"model: signoff's environment is incomplete ({problem})", file=sys.stderr)
        return 2
    try:
        netlist_text = Path(netlist).read_text()
        r_sense, r_fold, r_lag, supplies = limiter_parameters(folder, header, netlist_text, netlist)
        models = {vin: limiter_model(r_sense, r_fold, supplies[vin]) for vin in SUPPLIES}
        onsets = transistor_onsets(folder, header, netlist)
        points = [] if arguments.no_loop else loop_model(folder, header, netlist, corner_vin, r_lag)
        model_onsets = [models[vin]["onset_ma"] for vin in SUPPLIES]
        error_pct = foldback.onset_error_pct(model_onsets, [onsets[vin] for vin in SUPPLIES])
    except (blocks.BlockError, KeyError, ValueError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    figures = {
        "r_sense_ohm": r_sense,
        "r_fold_ohm": r_fold,
        "onset_model_min_ma": min(model_onsets),
        "onset_model_max_ma": max(model_onsets),
        "isc_model_ma": models[5.5]["isc_ma"],
        "fold_margin_model_ma": min(models[vin]["margin_ma"] for vin in SUPPLIES),
    }
    for vin in SUPPLIES:
        tag = f"{vin:.1f}".replace(".", "v")
        figures[f"onset_model_{tag}_ma"] = models[vin]["onset_ma"]
        figures[f"onset_transistors_{tag}_ma"] = onsets[vin]
        figures[f"n_sense_{tag}"] = models[vin]["n_sense"]
    if points:
        figures["pm_model_min_deg"] = min(min(point["pm_model_deg"].values()) for point in points)
        figures["pm_blocks_min_deg"] = min(point["pm_blocks_deg"] for point in points)
        currents = [point["load_a"] for point in points]
        resistances = [error.output_resistance(point["divider"]["beta"], point["ota"]["gm"] * point["ota"]["r_out"],
                                               point["driver"]["gain"], point["output"]["gm_pass"]) for point in points]
        figures["load_regulation_model_mv"] = error.load_regulation(currents, resistances) * 1e3
        figures["divider_ratio"] = points[0]["divider"]["beta"]
        light, heavy = points[0], points[-1]
        figures["systematic_offset_mv"] = error.systematic_offset(light["v_fb"], light["v_ss"], light["divider"]["beta"]) * 1e3
        loop_dc = heavy["divider"]["beta"] * heavy["ota"]["gm"] * heavy["ota"]["r_out"] * heavy["driver"]["gain"] \
            * heavy["output"]["gm_pass"] / (1 / heavy["output"]["r_pass"] + heavy["load_a"] / 1.8)
        z_load = 1 / (1 / heavy["output"]["r_pass"] + heavy["load_a"] / 1.8)
        figures["line_regulation_model_mv"] = error.line_regulation(2.5, z_load, heavy["output"]["r_pass"], loop_dc) * 1e3
        for point in points:
            if "noise" in point:
                figures[f"noise_model_{point['load_a'] * 1e3:g}ma_uv"] = point["noise"]["rms_uv"]
    figures["onset_error_pct"] = error_pct

    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vin": corner_vin, "figures": figures,
              "limiter": {str(vin): models[vin] for vin in SUPPLIES},
              "transistor_onsets_ma": {str(vin): onsets[vin] for vin in SUPPLIES}, "loop": points}
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    print("note: noise figures are estimates from the error amplifier's .noise run, shaped by the loop")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
