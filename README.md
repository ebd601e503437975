# marfold

marfold is a 1.8 V, 50 mA low-dropout regulator for the sky130 process, fed from a 3.3 V or 5 V system rail (3.0 to 5.5 V). The pass device is a 4 mm g5v0d10v5 PMOS driven as a current mirror of its gate driver, so the driver can pull the pass gate close to ground in dropout. Its current limit is a two-mirror foldback limiter: the first sense mirror caps the output current near 92 mA, and the second lowers that cap as VOUT falls, so a hard short folds back to a few milliamps and the regulator restarts into its full 36 Ohm load by itself. A linear soft-start, an undervoltage lockout and a thermal shutdown with hysteresis complete it. Every block is a hand-written transistor-level SPICE subcircuit on the kit's devices.

```
 VIN ─┬─────────┬────────────┬──────────────┬────────────────────────┐
      │         │            │              │                        │
    bias     thermal     driver diode ── GATE ──────────── pass ── VOUT ── divider ── FB
  IBIAS EN   (pnp_05v5)   ceiling │        │ └── sense mirrors ─┐    │
  UVLO  │       │                 │        ▲                    │    1 uF + ESR
      OFF ◄── HOT         NMOS stage    limiter ◄── first mirror: R_S against 0.6 V
      │                        ▲               ◄── second mirror: R_F against a VOUT-dependent level
      └─► driver off, GATE to VIN, soft-start discharged
 VREF ── refdiv (taps, soft-start SS) ── OTA (SS against FB) ─┘
```

## Results

Figures from `signoff run signoff/marfold.toml` of this revision, on the schematic (no layout is extracted yet), over the five corners of the locked limits. Mismatch rows use 30 fixed-seed samples at tt.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| quiescent_current | at most 120 uA | 86.9 uA | tt | met |
| vout_low | at least 1.746 V | 1.7936 V | ss_hot | met |
| vout_high | at most 1.854 V | 1.8195 V | ss_hot | met |
| vout_low_mismatch | at least 1.746 V | 1.7576 V | tt, 3 sigma | met |
| vout_high_mismatch | at most 1.854 V | 1.8468 V | tt, 3 sigma | met |
| dropout | at most 600 mV | 563 mV | ss_cold | met |
| phase_margin | at least 45 deg | 55.5 deg | ff_cold | met |
| undershoot | at most 90 mV | 26.0 mV | ss_hot | met |
| limit_onset_low | at least 70 mA | 79.5 mA | ss_hot | met |
| limit_onset_high | at most 120 mA | 114.1 mA | ff_cold | met |
| limit_onset_low_mismatch | at least 70 mA | 86.0 mA | tt, 3 sigma | met |
| limit_onset_high_mismatch | at most 120 mA | 104.8 mA | tt, 3 sigma | met |
| short_circuit | 3 to 20 mA | 6.46 to 12.89 mA | ff_hot, ff_cold | met |
| fold_above_load_line | at least 0 mA | 3.85 mA | ss_hot | met |
| restart | 1.746 to 1.854 V | 1.7986 V | ff_hot | met |
| function_typical, function | 1.746 to 1.854 V | 1.7986 V | ff_hot | met |
| startup_overshoot | at most 1.854 V | 1.8287 V | ff_hot | met |
| startup_stress | at most 5.5 V | 5.502 V | ff_cold | missed, in signoff/pending |
| limit_loop_stability | at least 45 deg | 58.6 deg | ff_cold | met |
| model_agreement | at most 8 % | none | | not built (model) |
| psr_1k (stretch) | at least 50 dB | 54.2 dB | ff_hot | met |
| thermal_trip (stretch) | 135 to 165 C | 155.0 to 160.0 C | ff, ss | met |
| thermal_hysteresis (stretch) | at least 20 C | 21.3 C | tt | met |
| thermal_release_above_range (own) | at least 125 C | 132.6 C | ff_cold | met |
| thermal_restart_125c (own) | 1.746 to 1.854 V | 1.7986 V | ff_cold | met |

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Tools

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice (45), and the sign-off command `signoff`, which runs every testbench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The measurement code uses Debian's python3-numpy and python3-scipy, and its tests use python3-pytest. `make setup` installs these with apt where they are missing and makes a venv in `build/venv` that sees them.

## Commands

| Command | What it does |
|---|---|
| `make signoff` | the main job: set-up, elaboration of the whole netlist, then `signoff run` on every configuration in `signoff/` |
| `make test` | set-up, then the pytest suite of the measurement code |

While working on one testbench, run it at one corner with `signoff sim signoff/marfold.toml BENCH --corner tt` (add `--samples 0` to skip the mismatch rows). CI (`.ci/run`) runs the two commands above and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: bias, refdiv, ota, driver, pass, sense, limiter, divider, thermal; `ldo_core.spice` (the core to be drawn) and `marfold.spice` (the top and its inner level `marfold_split`) |
| `benches/` | one ngspice testbench a figure group, named as in the limits |
| `signoff/` | the configuration, the locked limits (a copy) and the pending list |
| `marfold_measure/` | measurement code: raw-file reader, loop gain by Tian's probe, start-up stress checker |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds the inputs the project wrote |
| `doc/` | `design_review.rst` (faults found in the plan and what covers them), `design_notes.rst` (design failures met on the way) |

## Top-level ports

| Port | Direction | Range |
|---|---|---|
| VIN | supply | 3.0 to 5.5 V |
| GND | ground | 0 V, the one substrate ground |
| VOUT | output | 1.8 V, 0 to 50 mA, 1 uF external with ESR 20 mOhm to 0.5 Ohm |
| VREF | input | 1.2 V, at most 1 uA DC |
| IBIAS | input | 2 uA into the pin |
| EN | input | 0 to 5.5 V, on above 1.1 V, off below 0.6 V, at most 1 uA |

## Known limitations

- With no load at all, ff_hot and VIN 5.5 V, the driver stage's leakage, multiplied by the pass-to-diode ratio (about 1500 there), exceeds the divider current and VOUT creeps up to about 1.9 V (found in a block testbench of the regulation path run outside CI, schematic). The rows start at 0.1 mA, where VOUT holds. The datasheet will state a minimum load until this is designed out.
- The OTA's DC gain falls below 60 dB at light load at the fast corners (36 dB at ff_hot and 0.1 mA, from the same block testbench, schematic), because its output sits near 0.35 V there. VOUT accuracy still holds with margin.
