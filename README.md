# marfold

marfold is a 1.8 V, 50 mA low-dropout regulator for the sky130 process, fed from a 3.3 V or 5 V system rail (3.0 to 5.5 V). The pass device is a 4 mm g5v0d10v5 PMOS driven as a current mirror of its gate driver, so the driver can pull the pass gate close to ground in dropout. Its current limit is a two-mirror foldback limiter. The first sense mirror caps the output current where the sensed voltage across a res_high_po resistor reaches V_TH, a tap of the 1.2 V reference. The tap's lower leg is n+ poly, which moves with the process corner and temperature further than res_high_po does, so V_TH rises where the sense resistor does and the onset stays between 85 and 103 mA over the corners. The second mirror lowers that cap as VOUT falls, so a hard short folds back to about 10 mA and the regulator restarts into its full 36 Ohm load by itself. The sense drains are held at VOUT by an equaliser down to a short, so the sense ratio holds at any VOUT. The second mirror is blanked from each start until the soft-start ends, or at most 4 ms after EN rises while the output is held low, so marfold also starts into a load that draws its full current at any VOUT. While it is blanked, and whenever VOUT is below about one NMOS threshold, the cap is lowered to about 70 mA, so a start into a short stays near the cap. A short while running is caught within a microsecond at the five corners by fast paths that do not integrate. A linear soft-start, an undervoltage lockout and a thermal shutdown with hysteresis complete it. Every block is a hand-written transistor-level SPICE subcircuit on the kit's devices. The core (error amplifier, driver, limiter and sense devices) is drawn by a Magic script from the kit's device generators, and every sign-off row runs on its extraction.

```
 VIN ─┬─────────┬────────────┬──────────────┬────────────────────────┐
      │         │            │              │                        │
    bias     thermal     driver diode ── GATE ──────────── pass ── VOUT ── divider ── FB
  IBIAS EN   (pnp_05v5)   ceiling │        │ └── sense mirrors ─┐    │
  UVLO  │       │                 │        ▲                    │    1 uF + ESR
      OFF ◄── HOT         NMOS stage    limiter ◄── first mirror: R_S against VTH, a tap of VREF
      │                        ▲               ◄── second mirror: R_F against a VOUT-dependent level
      └─► driver off, GATE to VIN, soft-start discharged
 VREF ── refdiv (VTH, thermal taps, soft-start SS) ── OTA (SS against FB) ─┘
```

## Results

The figures come from `.ci/run` on a clean clone of revision fe6cf75 (`signoff run signoff/marfold.toml` and `signoff run signoff/ldo_core.toml`), with ldo_core taken from its layout (C only) and the other blocks from their schematics, over the five corners of the locked limits. That run took 1427 s on 8 cores. The revisions after it change comments and documents only. The power-limit variant's rows (plim) run on its schematic. Mismatch rows use 30 fixed-seed samples at the corner named. Rows marked (own) are the project's own, and (stretch) gate nothing.

| Row | Limit | Sign-off run | Where | Status |
|---|---|---|---|---|
| quiescent_current | at most 120 uA | 114.63 uA | tt | met |
| vout_low | at least 1.746 V | 1.7981 V | ss_hot | met |
| vout_high | at most 1.854 V | 1.8019 V | ff_hot | met |
| vout_low_mismatch | at least 1.746 V | 1.7533 V | tt, 3 sigma | met |
| vout_high_mismatch | at most 1.854 V | 1.8424 V | tt, 3 sigma | met |
| dropout | at most 600 mV | 435.93 mV | ss_hot | met |
| phase_margin | at least 45 deg | 58.447 deg | ff_cold | met |
| undershoot | at most 90 mV | 22.513 mV | ss_hot | met |
| limit_onset_low | at least 70 mA | 85.09 mA | ss_hot | met |
| limit_onset_high | at most 120 mA | 102.61 mA | ff_cold | met |
| limit_onset_low_mismatch | at least 70 mA | 79.285 mA | tt, 3 sigma | met |
| limit_onset_high_mismatch | at most 120 mA | 103.46 mA | tt, 3 sigma | met |
| short_circuit | 3 to 20 mA | 9.5331 to 10.973 mA | ff_hot, ss_cold | met |
| fold_above_load_line | at least 0 mA | 9.3746 mA | ss_hot | met |
| restart | 1.746 to 1.854 V | 1.7989 to 1.7992 V | ff_hot, ss_cold | met |
| function_typical | 1.746 to 1.854 V | 1.799 to 1.799 V | tt | met |
| function | 1.746 to 1.854 V | 1.7989 to 1.7991 V | ff_hot, ss_cold | met |
| startup_overshoot | at most 1.854 V | 1.8092 V | ff_hot | met |
| startup_stress | at most 5.5 V | 5.5004 V | ff_cold | missed, in signoff/pending |
| limit_loop_stability | at least 45 deg | 49.314 deg | ff_cold | met |
| model_agreement | at most 8 % | 2.1433 % | ss_cold | met |
| psr_1k | at least 50 dB | 50.08 dB | ff_hot | met (stretch) |
| thermal_trip | 135 to 165 C | 152.07 to 159.98 C | ff_cold, ss_cold | met (stretch) |
| thermal_hysteresis | at least 20 C | 19.347 C | ff_cold | missed, in signoff/pending (stretch) |
| thermal_release_above_range (own) | at least 125 C | 132.73 C | ff_cold | met |
| thermal_restart_125c (own) | 1.746 to 1.854 V | 1.7989 to 1.799 V | ff_cold, ss_cold | met |
| start_current_load (own) | 1.746 to 1.854 V | 1.7987 to 1.7992 V | ff_hot, ss_cold | met |
| start_short_circuit (own) | 3 to 20 mA | 9.3571 to 10.908 mA | ss_hot, ss_cold | met |
| start_short_peak (own) | at most 150 mA | 105.89 mA | ff_hot | met |
| short_fast_time (own) | at most 1 us | 0.55114 us | ss_cold | met |
| phase_margin_light (own) | at least 45 deg | 51.159 deg | ff_cold | met |
| phase_margin_50 (own) | at least 50 deg | 58.447 deg | ff_cold | met |
| phase_margin_light_50 (own) | at least 50 deg | 51.159 deg | ff_cold | met |
| vout_no_load (own) | 1.746 to 1.854 V | 1.7992 to 1.8067 V | ss_cold, ff_hot | met |
| limit_onset_centred_low (own) | at least 80 mA | 85.09 mA | ss_hot | met |
| limit_onset_centred_high (own) | at most 110 mA | 102.61 mA | ff_cold | met |
| limit_onset_low_mismatch_ss_hot (own) | at least 70 mA | 76.452 mA | ss_hot, 3 sigma | met |
| limit_onset_high_mismatch_ff_cold (own) | at most 120 mA | 114.06 mA | ff_cold, 3 sigma | met |
| fold_above_load_line_mismatch (own) | at least 0 mA | 4.5045 mA | ff_cold, 3 sigma | met |
| short_circuit_mismatch (own) | 3 to 20 mA | 4.407 to 15.287 mA | ff_cold, 3 sigma | met |
| limit_flat_to_1v5 (own) | at most 2 % | 0.43431 % | ss_hot | met |
| limit_onset_ibias_shift (own) | at most 5 % | 0.24287 % | tt | met |
| function_ibias_low (own) | 1.746 to 1.854 V | 1.799 to 1.799 V | tt | met |
| function_ibias_high (own) | 1.746 to 1.854 V | 1.799 to 1.799 V | tt | met |
| model_onset_low (own) | at least 70 mA | 84.251 mA | ss_hot | met |
| model_onset_high (own) | at most 120 mA | 102.27 mA | ff_cold | met |
| plim_limit_5v5 (own) | at least 50 mA | 52.799 mA | ff_hot | met |
| plim_power (own) | at most 275 mW | 256.93 mW | ss_cold | met |
| plim_restart (own) | 1.746 to 1.854 V | 1.7986 to 1.7992 V | ff_hot, ss_cold | met |
| plim_start_current_load (own) | 1.746 to 1.854 V | 1.7986 to 1.7992 V | ff_hot, ss_cold | met |
| plim_phase_margin (own) | at least 45 deg | 63.855 deg | ff_cold | met |
| uvlo_rising (own) | at most 2.9 V | 2.3891 V | ss_cold | met |
| uvlo_hysteresis (own) | at least 50 mV | 221.47 mV | ff_hot | met |
| uvlo_falling_vout (own) | at most 1.854 V | 1.7991 V | ss_cold | met |
| core_function (ldo_core) | 1.746 to 1.854 V | 1.7989 to 1.7991 V | ff_hot, ss_cold | met |

The error and noise model in `marfold_model/` takes R_S, R_F and the lag resistor from the core's own extracted resistors, the sense ratios, V_TH and the fold level from a fixture that forces VOUT and the pass gate, the cap comparator's trip point from a block run of its own, and the loop's blocks and the error amplifier's `.noise` from an opened-loop AC run, all at the corner being judged. Its current-limit onset at VIN 3.0 and 5.5 V comes within 0.7 to 2.2% of the transistors' at the five corners (sign-off run, extracted core). The bench `model` also prints the model's short-circuit current, fold margin, phase margin, load and line regulation and integrated noise, the last marked as an estimate.

The power-limit variant `marfold_plim` shares every block but the limiter, whose cap falls as VIN - VOUT rises, so the pass device's dissipation at the limit stays near a 250 mW ceiling. It is simulated on its schematic only (the plim rows above, sign-off run) and is described in the datasheet.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the part's characteristics, typical curves, the limiter's design equations and the application notes.

The drawn core is DRC-clean in Magic and in the kit's KLayout deck and matches its schematic in LVS. Its three planted faults (a sense device at twice its width, the fold level taken from VIN, a finger dropped from a sense device in the layout alone) are each caught. The crossings of the ranges are recorded in [doc/crossings.rst](doc/crossings.rst). Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Tools

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice (45), Magic (the layout script, extraction and DRC), Netgen (LVS), KLayout with its Python module (DRC and the layout picture), and the sign-off command `signoff`, which runs every testbench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The measurement code and the model use Debian's python3-numpy and python3-scipy, the records python3-matplotlib, and the tests python3-pytest. `make setup` installs these with apt where they are missing and makes a venv in `build/venv` that sees them.

## Commands

| Command | What it does |
|---|---|
| `make signoff` | the main job: set-up, elaboration of the whole netlist, the layout, then `signoff run` on every configuration in `signoff/` |
| `make test` | set-up, then the pytest suite of the measurement code |
| `make layout` | draws ldo_core into `build/layout/ldo_core.gds` by running `layout/ldo_core.tcl` in Magic in batch |
| `make picture` | renders the layout into `doc/ldo_core_layout.png` with KLayout's module (`$PYTHON_EXE`) |
| `make crossings` | every block's testbench at the crossings of the ranges, outside CI, into `build/crossings` |
| `make curves` | the datasheet's typical curves at tt on the extracted core, outside CI, into `doc/figures/` |
| `make start-limit` | the largest constant-current load that still starts, at every corner, into `doc/figures/start_limit.csv` |
| `make foldback` | the foldback I-V curve at -40, 27 and 125 C, model against the extracted core, into `doc/figures/` |
| `make noise` | the output noise density and its 10 Hz to 100 kHz integral at 1 and 50 mA, an estimate from `.noise` |
| `make surfaces` | VOUT over VIN and load at the five corners from the model, with the extracted core's operating points |

While working on one testbench, run it at one corner with `signoff sim signoff/marfold.toml BENCH --corner tt` (add `--samples 0` to skip the mismatch rows, `--schematic` to simulate the core's schematic). CI (`.ci/run`) runs `make signoff` and `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: bias, refdiv, ota, driver, pass, sense, limiter, divider, thermal; `ldo_core.spice` (the drawn core) and `marfold.spice` (the top and its inner level `marfold_split`); the power-limit variant's `limiter_plim.spice`, `ldo_core_plim.spice` and `marfold_plim.spice` |
| `layout/` | `ldo_core.tcl`, the Magic script that draws the core from the kit's device generators and places its own wires |
| `benches/` | one ngspice testbench a figure group, named as in the limits |
| `signoff/` | the configurations (`marfold.toml`, `ldo_core.toml`), the locked limits (copies) and the pending list |
| `crossings/` | the configuration of the crossings run, which CI does not run |
| `marfold_measure/` | measurement code: raw-file reader, loop gain by Tian's probe, start-up stress checker |
| `marfold_model/` | the error and noise model and its command bench `model`; its block testbenches are in `benches/model/` |
| `records/` | the configurations of the records outside CI (`curves.toml`, `model.toml`) and their testbenches |
| `scripts/` | elaboration check, the layout picture, and the generators of the curves and model records |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds the inputs the project wrote, `tests/cases/faults/` the planted faults |
| `doc/` | `datasheet.md`, `design_review.rst` (faults found in the plan and what covers them), `design_notes.rst` (design failures met on the way), `crossings.rst`, the layout picture, and `figures/` with the generated CSVs and PNGs |

## Drawn core

`layout/ldo_core.tcl` places every device as a kit generator cell with its own guard ring, in three rows. Gates go up and sources and drains down to bar zones, each net leaves on an m1 escape to an m2 track in a channel above its row, and nets that span rows and the ports run on m1 trunks at the left, where the ports are labelled. Metal 3 and 4 carry the MIM capacitors, which sit over the rows except the OTA's. The sense devices are pass units (W 4, L 0.5) interleaved 1-2-2-1 between dummies, and the equaliser's common-gate devices sit in one orientation about their reference diode. The OTA's pair is P-N-N-P and its loads common-centroid with dummies, and the limiter's pairs are A-B-B-A in wells tied to their tails. R_S and R_F are 30 of 40 identical units in one array, interleaved in a pattern mirrored about its middle, with the other ten and both ends as dummies. The core is 740 by 213 um as drawn by `make layout`, about half of it the 157 pF lag capacitor.

![ldo_core layout, layers below metal 3](doc/ldo_core_layout.png)

## Top-level ports

| Port | Direction | Range |
|---|---|---|
| VIN | supply | 3.0 to 5.5 V |
| GND | ground | 0 V, the one substrate ground |
| VOUT | output | 1.8 V, 0 to 50 mA, 1 uF external with ESR 20 mOhm to 0.5 Ohm |
| VREF | input | 1.2 V, at most 1 uA DC |
| IBIAS | input | 2 uA into the pin, specified from 1.6 to 2.4 uA |
| EN | input | 0 to 5.5 V, on above 1.1 V, off below 0.6 V, at most 1 uA |

## Known limitations

- The feedback divider draws 33 uA and is the regulator's minimum load, so VOUT holds with no external load (1.8067 V after 30 ms at ff_hot, sign-off run, extracted core). It is counted in the quiescent current.
- A start into a hard short is held at about 70 mA until the fold blanking ends (at most 3.3 ms after EN), not at the few milliamps of the fold, so that a load that draws its full current at any VOUT still starts. The VIN current peaks at 105.9 mA (`start_short`, sign-off run, extracted core). No testbench models self-heating, so a thermal trip during such a start is not shown.
- A short while running draws up to 1.55 A for the first few hundred nanoseconds (ff_cold, VIN 5.5 V), because VOUT's fall pulls the pass gate down through its C_gd before any loop can act. The current is above 150 mA for at most 0.55 us at the corner supply and at VIN 5.5 V (`short_fast`, sign-off run, extracted core). At ff with VIN 3.0 V, which `short_fast` does not run, it is above 150 mA for longer than 0.55 us (extracted core, a run outside CI).
- VOUT under mismatch leaves little margin: mean less three sigma is 1.7533 V at tt against 1.746 V (sign-off run, extracted core). Thirty samples give a loose estimate of that figure, and the sign-off runs of earlier revisions, with other device counts and so other draws, gave 1.7497, 1.7562 and 1.7627 V.
- The current-limit onset's mismatch sigma is 3.7% at tt, 3.2% at ss_hot and 4.0% at ff_cold (30 samples each, sign-off run, extracted core).
- The OTA's DC gain at no load is below 60 dB at the fast corners (22 dB at ff_hot, 52 dB at ff_cold, from a block AC run outside CI, schematic), because its output sits near its lowest level there. VOUT still holds.
- The OTA's lag network trades the no-load phase margin against the rejection of VIN ripple near 1 kHz. With 157 pF the no-load margin is 51.2 degrees at ff_cold and PSR at 1 kHz is 50.1 dB at ff_hot, against 50 degrees and the 50 dB stretch row (sign-off run, extracted core). Undershoot is at most 22.5 mV (ss_hot), above the 20 mV the design aims for.
- Dropout is read where VOUT has fallen 2% on 5 mV steps of VIN held 400 us, which are not yet settled there: longer steps and DC sweeps read up to about 25 mV more at ff_cold, and at ss_cold the lockout asserts near the 2% point. Every reading so far is under 436 mV against 600 mV (see `signoff/pending`).
- At the crossings of the ranges (`make crossings`, [doc/crossings.rst](doc/crossings.rst)) the current-limit onset reaches 67.4 mA (ff_highrc_hot) and 125.3 mA (ss_lowrc_cold), outside 70 to 120 mA. At ff_highrc_hot a start into a 50 mA constant-current load does not come up and a start into 36 Ohm overshoots to 1.884 V, and at ff_highrc_cold start-up stress reaches 5.526 V. The onset and start figures at ff_highrc_hot were the same before the present revision's changes. All are in `signoff/pending`.
- startup_stress is 0.2 to 0.4 mV over the 5.5 V rating at VIN 5.5 V after its fourth attempt (ff_cold, ff_hot, see `signoff/pending` and `doc/design_notes.rst`).
- The thermal hysteresis is 19.35 C at ff, below the 20 C stretch row, and its cause is only partly separated (see `signoff/pending`).
- The power-limit variant's power term still takes its current from the IBIAS pin, so its limit follows that pin (see `signoff/pending`).
- The datasheet's typical curves were made before the limiter's redesign and have not been rerun.
