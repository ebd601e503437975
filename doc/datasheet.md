# marfold: 1.8 V, 50 mA LDO with foldback current limit (sky130)

## Description

marfold is a low-dropout regulator that makes 1.8 V at up to 50 mA from a 3.0 to 5.5 V rail. Its pass device is a 4 mm g5v0d10v5 PMOS, driven as a current mirror of a gate driver that can pull its gate close to ground, so the dropout stays below 600 mV at 50 mA. A two-mirror foldback limiter caps the output near 100 mA and folds a hard short back to about 10 mA, while the fold line stays above the 36 Ohm load line, so the regulator restarts into its full load by itself. A linear soft-start, an undervoltage lockout and a thermal shutdown with hysteresis complete the part. A power-limit variant, `marfold_plim`, is described at the end.

Unless stated otherwise, every figure below comes from the sign-off run, `signoff run signoff/marfold.toml` through `.ci/run` on a clean clone of revision fe6cf75 (the circuits and testbenches of this revision, from which later revisions differ in comments and documents only), with the drawn core (error amplifier, driver, limiter and sense devices) taken from its extracted layout (capacitance only) and the other blocks from their schematics. This is called "extracted" in the tables. Figures marked "model" come from the Python model in `marfold_model/` (the `model` bench), which takes its parameters from block runs of the same netlists. Noise is an estimate from `.noise`, because ngspice's devices are silent in transient.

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

## Pins

| Pin | Type | Description |
|---|---|---|
| VIN | supply | input rail, 3.0 to 5.5 V |
| GND | ground | the one substrate ground |
| VOUT | output | 1.8 V, 0 to 50 mA; needs 1 uF with ESR from 20 mOhm to 0.5 Ohm |
| VREF | input | 1.2 V reference, draws at most 1 uA DC |
| IBIAS | input | 2 uA bias current into the pin, specified from 1.6 to 2.4 uA |
| EN | input | enable, 0 to 5.5 V; on above 1.1 V, off below 0.6 V |

## Absolute maximum ratings

| Parameter | Limit |
|---|---|
| VIN, EN to GND | -0.3 to 5.5 V |
| Voltage across any device terminal pair | 5.5 V (g5v0d10v5 devices used at the specification's rating) |
| Junction temperature, operating | -40 to 125 C; the thermal shutdown acts above this range |

The start-up testbench measures the largest voltage across any two terminals of any device while VIN ramps and EN steps. It reaches 5.5002 to 5.5004 V at the fast corners with VIN at 5.5 V (extracted), 0.2 to 0.4 mV above the rating, which stays an open item of the sign-off.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 3.0 | 5.0 | 5.5 | V |
| Load current | 0 | | 50 | mA |
| Output capacitor | | 1 | | uF |
| Output capacitor ESR | 0.02 | | 0.5 | Ohm |
| VREF | | 1.2 | | V |
| IBIAS | 1.6 | 2 | 2.4 | uA |
| Ambient temperature | -40 | | 125 | C |

## Electrical characteristics

VIN from 3.0 to 5.5 V, load 0.1 to 50 mA, -40 to 125 C, over the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot, unless a condition is given. Min and max are the extremes over the corners, typical is the tt corner. The corner supply is 5.0 V at tt, 3.0 V at ss_cold and ss_hot and 5.5 V at ff_cold and ff_hot.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | over VIN, load and corners | 1.7981 | 1.7987 to 1.8002 | 1.8019 | V | extracted, `regulation` |
| Output voltage, mismatch | tt, 30 samples, mean -/+ 3 sigma | 1.7533 | | 1.8424 | V | extracted, `regulation` |
| Quiescent current | VIN 5 V, no load, tt | | 114.6 | | uA | extracted, `quiescent` |
| Dropout | 50 mA, VOUT down 2%, 5 mV steps of VIN held 400 us | | 335.9 | 435.9 | mV | extracted, `dropout` (ss_hot) |
| Phase margin | 0.1 to 50 mA, ESR 20 mOhm and 0.5 Ohm | 58.4 | 62.8 | | deg | extracted, `loop` (ff_cold) |
| Phase margin, no load and 10 uA | ESR 20 mOhm and 0.5 Ohm | 51.2 | 60.4 | | deg | extracted, `loop_light` (ff_cold) |
| Undershoot | 1 to 50 mA in 1 us | | 15.7 | 22.5 | mV | extracted, `load_step` (ss_hot) |
| PSR | 1 kHz, 10 mA | 50.1 | 59.9 | | dB | extracted, `psr` (ff_hot) |
| Current-limit onset | VOUT down 5%, VIN 3.0, 4.0, 5.5 V | 85.1 | 89.8 to 94.1 | 102.6 | mA | extracted, `limit` (ss_hot, ff_cold) |
| Current-limit onset shift | IBIAS 1.6 and 2.4 uA against 2.0 uA, tt | | 0.24 | | % | extracted, `ibias` |
| Current-limit onset, mismatch | tt, 30 samples, mean -/+ 3 sigma | 79.3 | | 103.5 | mA | extracted, `limit` |
| Current-limit onset, mismatch | ss_hot and ff_cold, 30 samples, mean -/+ 3 sigma | 76.5 | | 114.1 | mA | extracted, `limit` (ss_hot, ff_cold) |
| Current-limit onset, model | VIN 3.0 and 5.5 V | 84.3 | 88.9 to 93.8 | 102.3 | mA | model, `model` |
| Model against transistors | onset, larger of VIN 3.0 and 5.5 V | | 1.1 | 2.1 | % | model, `model` |
| Short-circuit current | VOUT 0 V, VIN 5.5 V | 9.53 | 10.41 | 10.97 | mA | extracted, `foldback` |
| Short-circuit current, mismatch | ss_hot and ff_cold, 30 samples, mean -/+ 3 sigma | 4.41 | | 15.29 | mA | extracted, `foldback` (ff_cold) |
| Fold line above 36 Ohm load line | VIN 3.0 and 5.5 V | 9.37 | 9.70 | | mA | extracted, `foldback` (ss_hot) |
| Fall of the limit line, VOUT 1.74 to 1.5 V | VIN 3.0 and 5.5 V | | 0.36 | 0.43 | % | extracted, `foldback` (ss_hot) |
| Fold line above load line, mismatch | ss_hot and ff_cold, mean less 3 sigma | 4.50 | | | mA | extracted, `foldback` (ff_cold) |
| VIN current at a start into a short | largest from EN, 10 mOhm on VOUT | | 96.7 | 105.9 | mA | extracted, `start_short` (ff_hot) |
| Output current after a start into a short | 4.2 to 4.5 ms after EN | 9.36 | | 10.91 | mA | extracted, `start_short` |
| Time above 150 mA after a short while running | 50 mA into 36 Ohm, 10 mOhm with a 100 ns edge, corner supply and VIN 5.5 V | | 0.48 | 0.55 | us | extracted, `short_fast` (ss_cold) |
| Peak VIN current at that short | same | 218 | 629 to 928 | 1548 | mA | extracted, `short_fast` (ss_hot, ff_cold) |
| VOUT after a short is removed | 36 Ohm | 1.7989 | 1.7990 | | V | extracted, `short` |
| Start-up overshoot | VIN ramps, EN step, no load and 36 Ohm | | 1.8037 | 1.8092 | V | extracted, `startup` (ff_hot) |
| Limit-loop phase margin | onset and short, both ESR ends | 49.3 | 69.8 | | deg | extracted, `limit_loop` (ff_cold) |
| Thermal trip | DC temperature sweep | 152.1 | 156.0 | 160.0 | C | extracted, `thermal` |
| Thermal hysteresis | | 19.3 | 20.7 | | C | extracted, `thermal` (ff) |
| Output noise, estimate | 10 Hz to 100 kHz, 1 and 50 mA, tt | | 70.9 to 73.9 | | uV rms | model, `model` |
| UVLO rising threshold | bias block, VIN ramped at 0.4 V/s | 2.226 | 2.308 | 2.389 | V | schematic, `uvlo` |
| UVLO hysteresis | same | 221 | 231 | 239 | mV | schematic, `uvlo` |
| Highest VOUT while VIN falls through the UVLO | 36 Ohm, 0.2 V/ms below 3.3 V | | 1.7990 | 1.7991 | V | extracted, `uvlo_fall` |

Dropout is read on steps of VIN that are not yet settled near the 2% point, so longer steps and DC sweeps read up to about 25 mV more (ff_cold), and at ss_cold the UVLO asserts close to the 2% point (see `signoff/pending`). The thermal hysteresis at ff is below the 20 C of its stretch row, also open. At ff with VIN 3.0 V, a supply that `short_fast` does not run, the time above 150 mA after a short while running is longer than 0.55 us (extracted, a run outside CI).

## Typical curves

All curves are at tt, VIN 5.0 V, 1 uF, unless the title says otherwise. They were made before the limiter's redesign (revision 179f11e: threshold from VREF, PMOS sense cascodes) and have not been rerun, so the foldback and short curves show the earlier limiter. This is an open item. The regulation, start-up, load-step, short, loop and PSR curves come from `make curves` (extracted, `records/curves.toml`), the foldback, noise and surface records from `make foldback`, `make noise` and `make surfaces` on the model. Each CSV beside its PNG in `doc/figures/` names its run.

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

The drawn core (error amplifier, driver, limiter and sense devices) measures 640 by 213 um.

![ldo_core layout](ldo_core_layout.png)

## Current limiter

The first mirror copies the pass current through a sense device at 1/N of the pass array onto R_S, and its comparator caps the pass current where the sense voltage reaches V_TH:

I_cap = N V_TH / R_S

R_S is twenty 35 kOhm res_high_po units in parallel, drawn interleaved with the fold's units in one array. V_TH is a tap of VREF on a string of its own in refdiv, 0.4 uA through an upper leg of res_high_po and a lower leg of n+ poly (res_generic_po, W 0.33 um):

V_TH = VREF R_lower / (R_upper + R_lower), 0.342 V at tt

R_S follows the resistor corner and temperature, 1.19 times its tt value at ss_hot and 0.84 times at ff_cold. A tap of res_high_po alone would leave the onset with that whole spread, about 73 to 113 mA (an estimate, see `doc/design_notes.rst`). The n+ poly leg moves further (1.37 and 0.76 times its tt value there), so V_TH rises to 0.383 V at ss_hot and falls to 0.315 V at ff_cold (these resistor and V_TH figures come from DC runs of the units and of the string alone with the sign-off corners' model files), and the onset spans 85.1 to 102.5 mA over the corners and VIN (extracted, `limit`). The threshold does not depend on the IBIAS pin. From 1.6 to 2.4 uA the onset moves 0.24% (extracted, `ibias`, tt), which is the range over which the part is specified.

At tt (model, the `model` bench) the block runs give R_S = 1745 Ohm (from the core's own netlist), V_TH = 0.342 V and N = 486 at VIN 3.0 V (482 at 5.5 V). The comparator trips a few millivolts below V_TH (0.337 V at VIN 3.0 V and 0.321 V at 5.5 V, from a block run of its own), which gives 93.8 and 88.9 mA against the transistors' 94.0 and 89.9 mA. Under mismatch the onset's sigma is 3.3% at tt, 2.8% at ss_hot and 3.5% at ff_cold (30 samples each, extracted), and mean less and plus three sigma stay within 78.3 to 113.9 mA.

The sense devices' drains are held at VOUT by an equaliser. A common-gate NMOS compares each drain with a diode on VOUT and drives an NMOS cascode between the drain and its sense resistor, so the drain follows VOUT down to within a few tens of millivolts of the resistor, even at a short. A PMOS cascode could not follow below its own threshold, and at VIN 5.5 V the pass device then carried 4 to 5 times its ratio against the sense devices. A small copy of the pass current feeds the equaliser's output, so it keeps up when a short lifts the current tenfold.

The second mirror compares its sense voltage across R_F = 2 R_S (ten units in parallel) with a level that follows VOUT:

V_LEVEL = a VOUT + V_off, I_fold(VOUT) = N_F V_LEVEL / R_F

At tt, a = 0.500 and V_off = 69.3 mV at VIN 3.0 V (a divider from VOUT with a 0.25 uA offset current), R_F = 3491 Ohm and N_F = 489, so the fold line runs from about 10 mA at VOUT = 0 to the cap near VOUT 1.2 V (model, tt). The knee lies well below the onset's VOUT (1.71 V), so the first mirror alone sets the onset. From VOUT 1.74 V down to 1.5 V the limit line falls at most 0.44% (extracted, `foldback`, ss_hot). Because the sense drains follow VOUT, the pass device carries only 1.04 to 1.15 times its ratio at a short (the model's short-circuit factor at VIN 3.0 and 5.5 V, tt), so

I_sc = k_sc N_F V_off / R_F = 10.1 to 13.2 mA (model, tt)

and the transistors' `foldback` bench reads 9.59 to 10.98 mA over the corners. The 36 Ohm load line rises at 27.8 mA/V. The fold line stays above it at every VOUT, with its least margin at VOUT = 0 (9.37 mA at ss_hot, extracted, and 4.20 mA at mean less three sigma under mismatch at ff_cold), so the regulator restarts from a short.

While the fold is blanked at a start, and whenever VOUT is below about one NMOS threshold (0.5 to 0.95 V over the corners, the VLOW signal), the bottom of the tap's lower leg is shorted, V_TH falls to 0.240 V and the cap to about 70 mA. A start into a short therefore stays near 70 mA until the fold takes over.

The limit loop runs from GATE through a sense device, R_S and the cap comparator back to GATE. Each comparator integrates on its own MIM capacitor (2.45 pF on CAPG, 5 pF on FOLDG), which sets the loop's dominant pole, and drives ten pass units that source up to the driver's 0.6 mA ceiling into GATE. A replica clamp holds CAPG about one output VSG below VIN while the cap is idle, so the cap acts at once. With the regulation loop saturated, Tian's probe at the limiter output reads a crossover at 223 to 226 kHz with 85.3 to 85.7 degrees of phase margin at the onset and at 769 kHz with 69.8 degrees with VOUT shorted, at both ESR ends (extracted, `limit_loop`, tt). The least margin over the corners is 49.3 degrees (ff_cold, shorted).

Two fast paths catch a short while running. The comparators integrate about 0.5 uA, too slow for the current that a short draws before the loop acts (0.22 to 1.55 A), so an NMOS on S1 discharges CAPG and one on S2 discharges FOLDG, each through a switch that VLOW turns on. With VOUT low the fold holds S2 below 0.3 V and the cap holds S1 at 0.25 V, so neither device acts outside a short.

## Application notes

**Output capacitor.** Use 1 uF with an ESR from 20 mOhm to 0.5 Ohm. The loop keeps at least 51.2 degrees of phase margin over that range from no load to 50 mA (extracted, `loop_light` at ff_cold). At 50 mA and tt, before the limiter's redesign, the loop crossed over at 608 kHz with 53.7 degrees at 20 mOhm, and at 1.84 MHz with 91.3 degrees at 0.5 Ohm (`make curves` at revision 179f11e, extracted). The model, built from fitted block transfers, gives a least margin of 64.4 degrees at tt (`model`, extracted). The worst case is 50 mA with 20 mOhm at the fast, cold corner. At the crossing of ff transistors with high resistors and capacitors, -40 C and VIN 5.5 V it is 49.1 degrees (`make crossings` at revision eca754e, extracted).

**Minimum load.** None is needed. The feedback divider draws 33 uA and is the regulator's own minimum load, so VOUT holds at 1.8067 V with no external load after 30 ms at ff_hot (extracted, `noload`).

**Starting into a constant-current load.** The fold line would hold a load that draws its full current at any VOUT at the short-circuit end, so the second mirror is blanked from EN until the soft-start ends (at most 4 ms after EN rises). During the start only the cap limits, lowered to about 70 mA, and a constant-current load starts as long as it stays below that. A 50 mA load that keeps its current down to 50 mV reaches 1.7987 V or more 3 ms after EN at every corner and at VIN 3.0 and 5.5 V (extracted, `start_load`). The table of the largest load that still starts (`make start-limit`) was made with the full cap before the limiter's redesign and has not been repeated, so it is left out here.

**Starting into a short.** A start into a hard short (10 mOhm on the pin before EN rises) is held at the lowered cap until the blanking ends, 2.2 to 3.3 ms after EN, and then folds back. The VIN current never exceeds 105.9 mA over the start, at the corner supply and at VIN 3.0 and 5.5 V, and never reaches 150 mA (extracted, `start_short`, worst at ff_hot). After the blanking the output carries 9.36 to 10.91 mA. No testbench models self-heating.

**Short while running.** From 50 mA into 36 Ohm, a 10 mOhm short with a 100 ns edge drops VOUT within about 100 ns, and its fall pulls GATE down through the pass device's C_gd. At the corner supply and at VIN 5.5 V the VIN current peaks at 0.22 to 1.55 A and stays above 150 mA for at most 0.55 us (extracted, `short_fast`, ss_cold), then folds to about 10 mA. At ff with VIN 3.0 V, which `short_fast` does not run, it stays above 150 mA for longer than 0.55 us (extracted, a run outside CI). The `short` bench, with 1 us edges, prints the same figures for its short before it checks the restart.

**Thermal shutdown.** A pnp_05v5 sensor trips the off signal between 152 and 160 C and releases 19.3 C lower at the least (extracted, `thermal`, ff), below the 20 C of the stretch row, which is an open item. The release lies above 125 C (132.7 C at the least), so a part that tripped restarts anywhere in the operating range. The restart from the tripped state at 125 C reaches 1.7989 V into 36 Ohm (extracted, `thermal`). The sensor's bias depends on EN alone, so a trip never removes the sensor's own current.

**Start-up sequence.** EN above 1.1 V and VIN above the UVLO release the one off signal. The bias comes up, the driver's ceiling source turns on and the soft-start ramps the error amplifier's reference from 0 to VREF with a small current into a MIM capacitor, so VOUT rises in regulation rather than on the fold line. At the end of the ramp SS is tied to VREF. EN low, the UVLO or a thermal trip turn the driver off, pull GATE to VIN and discharge the soft-start, so every restart repeats the ramp. The off pull-up on GATE fades over about 50 us as the part is enabled, and a 62 nA source holds GATE at VIN from the off state until the fold blanking ends, so the gate is never left floating while the error amplifier takes over. The UVLO releases at 2.23 to 2.39 V and asserts again 221 to 239 mV lower (`uvlo`, the bias block on a 0.4 V/s ramp, schematic), so the part runs from 3.0 V at every corner. While VIN falls through the lockout into 36 Ohm, VOUT stays at or below its regulated value (1.7991 V at the most, extracted, `uvlo_fall`). The rising edge is checked at the crossings too (`doc/crossings.rst`).

## Power-limit variant

`marfold_plim` is the same regulator with the limiter replaced by `limiter_plim`, whose cap falls as the dropout rises, so the pass device's dissipation at the limit stays near a ceiling instead of growing with VIN (the scheme lowers the cap by a term that grows with the pass device's drop, as in section III of "Design Options for Current Limit and Power Limit Circuit Protections for LDOs" by Plesa, Dimitriu and Neag, which also compares it with a true power limit in section V). It keeps the fold line, its blanking and the restart into 36 Ohm. It is simulated on its schematic only and has no layout.

The cap comparator has a third input device beside its VTH reference, driven by a level POWER, so the lower of VTH and POWER sets the cap. A PMOS with its gate on VOUT puts one VSG above VOUT, and a resistor R_D from VIN to its source draws I_D in proportion to the drop beyond that knee. A quarter of I_D is taken from a current I_0 into R_P:

POWER = R_P (I_0 - I_D / 4), with I_D = (VIN - VOUT - VSG) / R_D

I_lim = N min(V_TH, POWER) / R_S

With I_0 = 1 uA, R_P of 8.5 35 kOhm units (297.5 kOhm) and R_D = 3.3 MOhm, the line starts at N R_P I_0 / R_S = 500 x 1 uA x 8.5 x 20 = 85 mA, whatever the resistor corner, and falls about 6.4 mA per volt of dropout, well below the 36 Ohm load line's 27.8 mA/V, so the fold and the restart are unchanged. The ceiling is 250 mW. At VIN 5.5 V the pass device sees 3.8 V at the limit, and 50 mA there is 190 mW, so 250 mW is about the least ceiling that still delivers 50 mA at VIN 5.5 V at every corner. The line is flatter than before the limiter's redesign (115 mA and 20 mA/V), because below the cap the sense drains sit up to 0.3 V below VOUT and the variant's spread over the corners grew. The power term is blanked with the fold during a start. I_0 is a copy of the IBIAS pin's current, so unlike V_TH the power term still follows that pin, and since POWER sets the limit at every VIN the variant's limit does too. This is an open item.

| Figure (schematic, sign-off run) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Limit at VIN 5.5 V (mA), `plim_limit` | 62.3 | 67.8 | 63.3 | 56.3 | 52.8 |
| Largest pass dissipation at the limit (mW), `plim_limit` | 236.0 | 256.9 | 239.8 | 213.2 | 200.0 |
| VOUT after a short, 36 Ohm (V), `plim_short` | 1.7990 | 1.7991 | 1.7991 | 1.7989 | 1.7986 |
| Least limit-loop phase margin (deg), `plim_loop` | 73.8 | 68.6 | 82.8 | 63.9 | 85.3 |

Because the line starts below the 100 mA cap, POWER sets the variant's limit at every VIN once the start is done, 70.9 (ff_hot) to 76.4 mA (ff_cold) at VIN 3.0 V (schematic, `plim_limit` in the sign-off run).

Its own rows in `signoff/marfold.toml` hold the limit at VIN 5.5 V to at least 50 mA, the dissipation to at most 275 mW (the ceiling and 10% for the corners), the restart and a start into a 50 mA constant-current load to 1.746 to 1.854 V, and the limit loop's phase margin to at least 45 degrees, at every corner. These rows have no mismatch run. Before the limiter's redesign a 30-sample run of `plim_limit` at tt outside CI (schematic) gave the power term a sigma of about 9% at VIN 5.5 V, and the present margins (6% at ff_hot, 7% at ss_cold) are smaller than three such sigmas. This is an open item.
