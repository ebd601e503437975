# marfold: 1.8 V, 50 mA LDO with foldback current limit (sky130)

## Description

marfold is a low-dropout regulator that makes 1.8 V at up to 50 mA from a 3.0 to 5.5 V rail. Its pass device is a 4 mm g5v0d10v5 PMOS, driven as a current mirror of a gate driver that can pull its gate close to ground, so the dropout stays below 600 mV at 50 mA. A two-mirror foldback limiter caps the output near 92 mA and folds a hard short back to a few milliamps, while the fold line stays above the 36 Ohm load line, so the regulator restarts into its full load by itself. A linear soft-start, an undervoltage lockout and a thermal shutdown with hysteresis complete the part. A power-limit variant, `marfold_plim`, is described at the end.

Unless stated otherwise, every figure below comes from the sign-off run, `signoff run signoff/marfold.toml` through `.ci/run` on a clean clone of revision cdd394b (the circuits and testbenches of this revision, which differs in documents only), with the drawn core (error amplifier, driver, limiter and sense devices) taken from its extracted layout (capacitance only) and the other blocks from their schematics. This is called "extracted" in the tables. Figures marked "model" come from the Python model in `marfold_model/` (the `model` bench), which takes its parameters from block runs of the same netlists. Noise is an estimate from `.noise`, because ngspice's devices are silent in transient.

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

## Pins

| Pin | Type | Description |
|---|---|---|
| VIN | supply | input rail, 3.0 to 5.5 V |
| GND | ground | the one substrate ground |
| VOUT | output | 1.8 V, 0 to 50 mA; needs 1 uF with ESR from 20 mOhm to 0.5 Ohm |
| VREF | input | 1.2 V reference, draws at most 1 uA DC |
| IBIAS | input | 2 uA bias current into the pin |
| EN | input | enable, 0 to 5.5 V; on above 1.1 V, off below 0.6 V |

## Absolute maximum ratings

| Parameter | Limit |
|---|---|
| VIN, EN to GND | -0.3 to 5.5 V |
| Voltage across any device terminal pair | 5.5 V (g5v0d10v5 devices used at the specification's rating) |
| Junction temperature, operating | -40 to 125 C; the thermal shutdown acts above this range |

The start-up testbench measures the largest voltage across any two terminals of any device while VIN ramps and EN steps. It reaches 5.503 to 5.504 V at the fast corners with VIN at 5.5 V (extracted), 3 to 4 mV above the rating, which stays an open item of the sign-off.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 3.0 | 5.0 | 5.5 | V |
| Load current | 0 | | 50 | mA |
| Output capacitor | | 1 | | uF |
| Output capacitor ESR | 0.02 | | 0.5 | Ohm |
| VREF | | 1.2 | | V |
| IBIAS | | 2 | | uA |
| Ambient temperature | -40 | | 125 | C |

## Electrical characteristics

VIN from 3.0 to 5.5 V, load 0.1 to 50 mA, -40 to 125 C, over the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot, unless a condition is given. Min and max are the extremes over the corners, typical is the tt corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | over VIN, load and corners | 1.7983 | 1.7987 to 1.7999 | 1.8013 | V | extracted, `regulation` |
| Output voltage, mismatch | tt, 30 samples, mean -/+ 3 sigma | 1.7562 | | 1.8412 | V | extracted, `regulation` |
| Quiescent current | VIN 5 V, no load, tt | | 114.6 | | uA | extracted, `quiescent` |
| Dropout | 50 mA, VOUT down 2% | | 507.3 | 583.3 | mV | extracted, `dropout` (ss_cold) |
| Phase margin | 0.1 to 50 mA, ESR 20 mOhm and 0.5 Ohm | 50.0 | 53.7 | | deg | extracted, `loop` (ff_cold) |
| Phase margin, no load and 10 uA | ESR 20 mOhm and 0.5 Ohm | 48.5 | 55.6 | | deg | extracted, `loop_light` (ff_cold) |
| Undershoot | 1 to 50 mA in 1 us | | 18.6 | 26.1 | mV | extracted, `load_step` (ss_hot) |
| PSR | 1 kHz, 10 mA | 51.5 | 61.1 | | dB | extracted, `psr` (ff_hot) |
| Current-limit onset | VOUT down 5%, VIN 3.0, 4.0, 5.5 V | 74.5 | 90.3 to 91.6 | 110.3 | mA | extracted, `limit` |
| Current-limit onset, mismatch | tt, 30 samples, mean -/+ 3 sigma | 85.5 | | 97.0 | mA | extracted, `limit` |
| Current-limit onset, model | VIN 3.0 and 5.5 V | 76.9 | 92.2 | 113.1 | mA | model, `model` |
| Model against transistors | onset, larger of VIN 3.0 and 5.5 V | | 2.8 | 3.8 | % | model, `model` |
| Short-circuit current | VOUT 0 V, VIN 5.5 V | 6.24 | 9.59 | 13.04 | mA | extracted, `foldback` |
| Fold line above 36 Ohm load line | VIN 3.0 and 5.5 V | 3.78 | 4.41 | | mA | extracted, `foldback` (ss_hot) |
| VOUT after a short is removed | 36 Ohm | 1.7987 | 1.7989 | | V | extracted, `short` |
| Start-up overshoot | VIN ramps, EN step, no load and 36 Ohm | | 1.8043 | 1.8096 | V | extracted, `startup` (ff_hot) |
| Limit-loop phase margin | onset and short, both ESR ends | 57.0 | 70.0 | | deg | extracted, `limit_loop` (ff_cold) |
| Thermal trip | DC temperature sweep | 155.0 | 156.5 | 160.0 | C | extracted, `thermal` |
| Thermal hysteresis | | 21.3 | | | C | extracted, `thermal` |
| Output noise, estimate | 10 Hz to 100 kHz, 1 and 50 mA, tt | | 70.5 to 73.0 | | uV rms | model, `make noise` |

## Typical curves

All curves are at tt, VIN 5.0 V, 1 uF, unless the title says otherwise. The regulation, start-up, load-step, short, loop and PSR curves come from `make curves` (extracted, `records/curves.toml`), the foldback, noise and surface records from `make foldback`, `make noise` and `make surfaces` on the model. Each CSV beside its PNG in `doc/figures/` names its run.

![Load regulation at VIN 3.0, 4.0 and 5.5 V](figures/load_regulation.png)

![Line regulation at 1 and 50 mA](figures/line_regulation.png)

![Start-up into 36 Ohm](figures/startup.png)

![Load step 1 to 50 mA and back, both ESR ends](figures/load_step.png)

![Hard short and restart at VIN 5.5 V](figures/short.png)

![Loop gain and phase at 50 mA, ESR 20 mOhm and 0.5 Ohm](figures/loop.png)

![PSR at 10 mA](figures/psr.png)

![Foldback I-V at VIN 5.5 V over temperature, model against extracted core](figures/foldback.png)

![Output noise density, estimate from .noise](figures/noise.png)

![VOUT against load, model and extracted-core operating points](figures/surfaces.png)

The drawn core (error amplifier, driver, limiter and sense devices) measures 612 by 213 um.

![ldo_core layout](ldo_core_layout.png)

## Current limiter

The first mirror copies the pass current through a sense device at 1/N of the pass array onto R_S, and its comparator caps the pass current where the sense voltage reaches V_TH, a tap of VREF:

I_cap = N V_TH / R_S

At tt (model, the `model` bench of the sign-off run, which `make surfaces` repeats) the block runs give R_S = 3260 Ohm (res_high_po, from the core's own netlist), V_TH = 0.6004 V and N = 503.8 at VIN 5.5 V (500.5 at 3.0 V), so I_cap = 92.8 mA (92.2 mA at 3.0 V). The transistors' onset at tt is 90.3 and 91.6 mA. R_S carries the spread: 3891 Ohm at ss_hot gives 76.9 mA and 2731 Ohm at ff_cold gives 113.1 mA.

The second mirror compares its sense voltage across R_F = 2 R_S with a level that follows VOUT:

V_LEVEL = a VOUT + V_off, I_fold(VOUT) = N_F V_LEVEL / R_F

At tt, a = 0.689 and V_off = 53.3 mV (a divider from VOUT with a 0.25 uA offset current), R_F = 6521 Ohm and N_F = 505.9 at VIN 5.5 V, so the fold line would run from 4.1 mA at VOUT = 0 to 95.5 mA at 1.71 V by the ratio alone, and the cap takes over just below 1.71 V. At a short the sense drains cannot follow VOUT below about 1 V, and the pass device carries more than its ratio against them. The model takes this as a short-circuit factor k_sc (3.32 at VIN 5.5 V and 1.38 at 3.0 V, tt), so

I_sc = k_sc N_F V_off / R_F = 13.7 mA at VIN 5.5 V (model, tt)

and the transistors' `foldback` bench reads 6.24 to 13.04 mA over the corners. The 36 Ohm load line rises at 27.8 mA/V. The fold line stays above it at every VOUT, with its least margin at VOUT = 0 (13.7 mA in the model at tt), so the regulator restarts from a short. The foldback figure above shows both lines at -40, 27 and 125 C.

The limit loop runs from GATE through a sense device, R_S and the cap comparator back to GATE. Each comparator integrates on its own 2.45 pF MIM capacitor (CAPG and FOLDG), which sets the loop's dominant pole, and drives ten pass units that source up to the driver's 0.6 mA ceiling into GATE. Well below the crossover the loop gain falls at 20 dB per decade from that pole, so the crossover is the DC gain times the pole frequency. With the regulation loop saturated, Tian's probe at the limiter output reads a crossover at 427 kHz with 81.8 degrees of phase margin at the onset and at 903 kHz with 70.0 degrees with VOUT shorted, at both ESR ends (extracted, `limit_loop`, tt). The shorted case crosses higher because the fold loop's gain at a short is larger. The least margin over the corners is 57.0 degrees (ff_cold). The DC gain and the pole are not measured apart.

## Application notes

**Output capacitor.** Use 1 uF with an ESR from 20 mOhm to 0.5 Ohm. The loop keeps at least 48.5 degrees of phase margin over that range from no load to 50 mA (extracted). At 50 mA and tt the loop crosses over at 608 kHz with 53.7 degrees at 20 mOhm, and at 1.84 MHz with 91.3 degrees at 0.5 Ohm (`make curves`). The model, built from fitted block transfers, gives 591 kHz and 55.8 degrees, and 1.73 MHz and 102.8 degrees (`make surfaces`, tt), because its output network leaves out the poles above a few megahertz. The worst case is 50 mA with 20 mOhm at the fast, cold corner. At the crossing of ff transistors with high resistors and capacitors, -40 C and VIN 5.5 V it falls to 43.3 degrees (`make crossings` at revision 846961c, extracted, same circuits), which is listed as open.

**Minimum load.** None is needed. The feedback divider draws 33 uA and is the regulator's own minimum load, so VOUT holds at 1.8069 V with no external load after 30 ms at ff_hot (extracted, `noload`).

**Starting into a constant-current load.** The fold line would hold a load that draws its full current at any VOUT at the short-circuit end, so the second mirror is blanked from EN until the soft-start ends (at most 4 ms after EN rises). During the start only the cap limits, and a constant-current load starts as long as it stays below the cap. The largest such load that still starts (VOUT within 3% 3 ms after EN, load held down to 50 mV, `make start-limit`, extracted) is:

| Corner | VIN 3.0 V | VIN 5.5 V |
|---|---|---|
| tt | 90.6 mA | 89.8 mA |
| ss_cold | 82.8 mA | 81.3 mA |
| ss_hot | 75.8 mA | 73.4 mA |
| ff_cold | 107.8 mA | 109.4 mA |
| ff_hot | 99.2 mA | 98.4 mA |

The bisection resolves 0.78 mA. Each of these sits just below the corner's current-limit onset, and every corner starts 50 mA. A load slightly above the limit ends with VOUT at 2 to 6 mV, held by the cap.

**Starting into a short.** A start into a hard short carries the first mirror's current alone until the blanking ends, 85 to 401 mA for at most 3.3 ms (a schematic run of `start_short` made while the blanking was designed, on the circuits of this revision but not repeated in the sign-off run, which judges only the current after the blanking), because the pass device carries about 4.4 times its ratio against the sense devices at VIN 5.5 V. After the blanking the output folds to 3.78 to 12.73 mA (`start_short`, extracted). No testbench models self-heating.

**Thermal shutdown.** A pnp_05v5 sensor trips the off signal between 155 and 160 C and releases 21.3 C lower at the least (extracted, `thermal`). The release lies above 125 C (132.6 C at the least), so a part that tripped restarts anywhere in the operating range. The restart from the tripped state at 125 C reaches 1.7987 V into 36 Ohm (extracted, `thermal`). The sensor's bias depends on EN alone, so a trip never removes the sensor's own current.

**Start-up sequence.** EN above 1.1 V and VIN above the UVLO release the one off signal. The bias comes up, the driver's ceiling source turns on and the soft-start ramps the error amplifier's reference from 0 to VREF with a small current into a MIM capacitor, so VOUT rises in regulation rather than on the fold line. At the end of the ramp SS is tied to VREF. EN low, the UVLO or a thermal trip turn the driver off, pull GATE to VIN and discharge the soft-start, so every restart repeats the ramp. The UVLO thresholds are not measured by a testbench of their own; the `vin_ramp` crossing run (10 ms VIN ramp at ss_cold, `make crossings` at revision 846961c, extracted, same circuits) shows VOUT staying below 1.854 V while VIN rises with EN tied to it.

## Power-limit variant

`marfold_plim` is the same regulator with the limiter replaced by `limiter_plim`, whose cap falls as the dropout rises, so the pass device's dissipation at the limit stays near a ceiling instead of growing with VIN (the scheme lowers the cap by a term that grows with the pass device's drop, as in section III of "Design Options for Current Limit and Power Limit Circuit Protections for LDOs" by Plesa, Dimitriu and Neag, which also compares it with a true power limit in section V). It keeps the fold line, its blanking and the restart into 36 Ohm. It is simulated on its schematic only and has no layout.

The cap comparator has a third input device beside its VTH reference, driven by a level POWER, so the lower of VTH and POWER sets the cap. A PMOS with its gate on VOUT puts one VSG above VOUT, and a resistor R_D from VIN to its source draws I_D in proportion to the drop beyond that knee. A quarter of I_D is taken from a current I_0 into R_P:

POWER = R_P (I_0 - I_D / 4), with I_D = (VIN - VOUT - VSG) / R_D

I_lim = N min(V_TH, POWER) / R_S

With R_P = 750 kOhm, I_0 = 1 uA and R_D = 1.43 MOhm, the line starts near N R_P I_0 / R_S = 115 mA and falls at N R_P / (4 R_D R_S) = 20 mA/V of VIN, slower than the 36 Ohm load line's 27.8 mA/V, so the fold and restart are unchanged. R_P and R_D are the same res_high_po as R_S, so the line tracks the res corner. The ceiling is 250 mW. At VIN 5.5 V the pass device sees 3.8 V at the limit, and 50 mA there is 190 mW, so 250 mW is about the least ceiling that still delivers 50 mA at VIN 5.5 V at every corner with margin for mismatch. The power term is blanked with the fold during a start.

| Figure (schematic, sign-off run) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Limit at VIN 5.5 V (mA), `plim_limit` | 66.4 | 70.0 | 65.4 | 63.0 | 60.3 |
| Largest pass dissipation at the limit (mW), `plim_limit` | 251.5 | 265.3 | 247.9 | 238.6 | 228.2 |
| VOUT after a short, 36 Ohm (V), `plim_short` | 1.7989 | 1.7989 | 1.7989 | 1.7987 | 1.7987 |
| Least limit-loop phase margin (deg), `plim_loop` | 69.3 | 61.4 | 81.0 | 57.2 | 83.8 |

At VIN 3.0 V the drop is below the knee, and the variant limits at the cap as marfold does.

Its own rows in `signoff/marfold.toml` hold the limit at VIN 5.5 V to at least 50 mA, the dissipation to at most 275 mW (the ceiling and 10% for the corners), the restart and a start into a 50 mA constant-current load to 1.746 to 1.854 V, and the limit loop's phase margin to at least 45 degrees, at every corner. These rows have no mismatch run. In a 30-sample run of `plim_limit` at tt outside CI (schematic) the power term's sigma was about 9% at VIN 5.5 V, so under mismatch the variant can fall below 50 mA at VIN 5.5 V and exceed 275 mW. This is an open item.
