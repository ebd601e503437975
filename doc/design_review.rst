Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it, working concrete cases by hand from the kit's model cards. A second reading
of the plan and the specification added cases 10 to 12, and a review of the
first transistor-level design added cases 13 to 19. A review of the limiter at
its fault edges on the extracted core added cases 20 to 23, and a review of
the redesigned limiter (revision c8c6f53) added cases 24 to 26, a check of the
dropout testbench added case 27, a review of the start-up stress after its
third attempt case 28, and a check of the lockout and the crossings case 29.
Each case below held
for the plan as written. The table gives the failing case, its severity, the
fix taken into the design and the testbench or run that covers it. Rows are
named as in ``signoff/marfold.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ff_cold, VIN 5.5 V, OTA saturated at the onset or with VOUT at 0 V: a
       CS stage sized for dropout sinks 5 to 11 mA, over a thousand times
       what the limiter can source, so the onset and the short-circuit
       current run far past their limits.
     - serious
     - The driver branch has a ceiling of about 0.6 mA, a mirror of the bias.
       The limiter sources up to that ceiling with a loop gain of at least 5
       at the onset and about 30 at a short, and has a dominant pole of its
       own.
     - ``foldback`` (prints the regulator's ground current at VOUT 0 V, VIN
       5.5 V, which is mostly the driver branch at its ceiling), rows ``short_circuit``, ``limit_onset_high`` and
       ``limit_loop_stability`` at every corner.
   * - 2
     - tt, VIN 5.5 V, 0.1 mA: a flat-gain symmetric OTA with its output far
       from its mirror's balance gives about 51 mV of systematic error at
       VOUT, and 19 to 31 mV of line error.
     - serious
     - Cascoded OTA output, CS stage sized to the density of the OTA's NMOS
       mirror, DC gain of at least 60 dB, and separate budget entries for
       systematic offset (10 mV) and line error (8 mV).
     - ``regulation`` (VIN 5.5 V at 0.1 mA and 3.0 V at 50 mA among its 16
       points), rows ``vout_low``, ``vout_high`` and their mismatch rows,
       stretch row ``psr_1k``.
   * - 3
     - tt, 50 mA, ESR 0.5 Ohm: above the ESR zero the loop gain flattens
       near 4.5, so crossover lands on the gate pole and the OTA pole, with
       36 degrees of margin or less.
     - serious
     - Shape the OTA's gain and keep the gate pole well above crossover. See
       case 12 for the corrected version of this fix.
     - ``loop`` (four loads by both ESR ends), row ``phase_margin`` at every
       corner, row ``undershoot``.
   * - 4
     - ss_cold, a 1 ms VIN ramp with EN tied to VIN, no load: the soft-start
       is done by VIN 1.55 V, the OTA has no headroom below about 2.2 V, and
       VOUT follows VIN to 2.0 to 2.2 V.
     - serious
     - A UVLO holds the off signal until VIN is above the OTA's floor at
       every corner, and releases below 2.36 V so that the dropout row still
       measures the pass device.
     - ``startup`` (1 ms ramp, EN at VIN), rows ``startup_overshoot`` and
       ``dropout`` at every corner; a 10 ms ramp at ss_cold run once outside
       CI.
   * - 5
     - tt, EN step into 36 Ohm: a 30 us RC soft-start asks 60 mA of the
       output capacitor, the fold line gives 8 mA at 0 V, and VOUT climbs
       the fold line and overshoots.
     - moderate
     - A linear ramp of at least 1.2 ms, discharged by the off signal and
       clamped near FB while VOUT is held low.
     - ``startup``, ``short`` and ``function``; rows
       ``startup_overshoot``, ``restart`` and ``function``.
   * - 6
     - pnp_05v5 W 3.4 um at 1 uA: a 0.39 V tap trips at 157 to 173 C over
       the corners, at or past the 165 C limit before any comparator
       offset.
     - moderate
     - Name the sensor and its current, and move the taps (see case 10 for
       the final values).
     - ``thermal``, stretch rows ``thermal_trip`` and
       ``thermal_hysteresis``.
   * - 7
     - A thermal trip that acts through the EN path removes the sensor's
       own bias, so the part latches off or relaxes at the bias start-up
       rate.
     - moderate
     - One off signal turns the driver's ceiling off, pulls GATE to VIN and
       discharges the soft-start. The sensor and comparator are biased from
       EN alone.
     - ``thermal`` (a start from the tripped state must release before a
       hysteresis is printed) and the row ``thermal_restart_125c``.
   * - 8
     - Two 0 V probe sources inside the product netlist would stand between
       its analog blocks in every run.
     - moderate
     - ``marfold_split`` keeps FBD apart from FB and GATE apart from LIMIT
       (the limiter output), and ``marfold`` joins each pair by node name. The
       limit-loop probe moved from the sense gates to the limiter output,
       because a probe at the sense gates leaves the path through VOUT and
       the sense cascodes closed (see the design notes).
     - ``loop`` and ``limit_loop`` instantiate ``marfold_split``; every other
       testbench uses ``marfold``.
   * - 9
     - The OTA draws its tail times (1 + B), and the onset spread left out
       tc2 and the end resistance of res_high_po.
     - moderate
     - Quiescent budget of 90 uA with the driver near zero at no load, and an
       onset spread of about 76 to 111 mA.
     - Rows ``quiescent_current``, ``limit_onset_low`` and
       ``limit_onset_high`` at ss_hot and ff_cold.
   * - 10
     - 125 C ambient, an overload heats the die to 150 C and trips the
       comparator. With release at a 0.47 V tap (about 120 C) the die never
       cools far enough, so the output stays off for good. An EN rise at
       125 C can also power up tripped.
     - serious
     - The kit's sensor reads higher than the plan assumed (0.485 V at 125 C,
       0.433 V at 150 C), so the suggested 0.397 V and 0.450 V taps would not
       trip below 166 C. The taps are 0.418 V (trip) and 0.464 V (release).
       In the sign-off run (schematic) the trip falls at 155 to 160 C and
       the release at 132.6 to 137.3 C over the corners. A 20-sample
       mismatch run of the thermal block's own testbench, outside CI, put the
       release at 129.4 C, mean less three sigma.
     - ``thermal`` at every corner, with the project's own rows
       ``thermal_release_above_range`` (release above 125 C) and
       ``thermal_restart_125c`` (a start from the tripped state at 125 C).
   * - 11
     - The specification asks for VOUT accuracy, phase margin, undershoot and
       onset on the extracted core, while the plan runs those testbenches on
       the schematic only. Layout capacitance at the OTA output or GATE could
       cost phase margin with LVS still clean.
     - serious
     - ldo_core is drawn (``layout/ldo_core.tcl``), and ``signoff/marfold.toml``
       simulates its C-only extraction in place of its four blocks, so every
       row there, the mismatch rows too, runs on the extracted core. The
       wiring on DRIVE and on the OTA's inner nodes took about 7 degrees at
       50 mA, 20 mOhm and ff_cold, so the OTA row is kept clear of the lag
       capacitor.
     - Every row of ``signoff/marfold.toml`` (least phase margin 49.96 degrees
       at ff_cold), and ``core_function`` in ``signoff/ldo_core.toml`` with
       DRC and LVS.
   * - 12
     - 50 mA, ff_cold, 20 mOhm: keeping beta A gm_pass 0.5 Ohm below 1 above
       1 MHz while A stays at least 60 at 200 kHz costs 55 to 72 degrees in
       one lag network, leaving 22 to 38 degrees. The 1 MHz bound also came
       from a wrong zero (gm_pass/(2 pi C_gd) is about 27 GHz, not 27 MHz).
     - serious
     - The pass device's zero is near 20 GHz (gm 0.244 S, C_gd 1.98 pF at
       ff_cold and 50 mA, from a block testbench of the regulation path run
       outside CI, schematic), so the 1 MHz bound was dropped. A degenerated input
       pair and a lag network (540 kOhm, 100 pF, zero near 3 kHz) hold the
       OTA's mid-band gain flat near 43 up to about 1 MHz, the 50 mA gate pole
       sits near 20 MHz, and a 0.8 pF feed-forward capacitor across the upper
       divider resistor adds about 6 degrees at 20 mOhm (same block
       testbench). Light load proved as
       hard as 50 mA, because DIBL raises the real pass-to-diode ratio to about
       2200 at 0.1 mA.
     - ``loop`` at four loads by both ESR ends, row ``phase_margin`` at every
       corner (55.5 degrees at worst, ff_cold, sign-off run, schematic).
   * - 13
     - A load that draws its full current at any VOUT (50 mA down to 50 mV)
       present when EN rises. The fold line follows VOUT through the
       soft-start and gives only I_sc near 0 V, and the FB clamp then holds the
       ramp, so VOUT stays at 5 to 11 mV (tt) or 0.08 to 0.13 V for a load that
       eases off below 0.5 V.
     - serious
     - BLANK grounds the fold comparator's tail from OFF until the end of the
       ramp, or until a timer of 1.5 ramp times runs out when the ramp is
       held, at most 4 ms after EN rises. A short applied while running folds
       as before. During the blanking a start into a short carries the first
       mirror's current alone (85 to 401 mA, see the README).
     - Rows ``start_current_load`` (``start_load``, the corner supply, 3.0 and
       5.5 V) and ``start_short_circuit`` (``start_short``, read 4.2 to 4.5 ms
       after EN) at every corner, with ``short`` and ``foldback``.
   * - 14
     - ``limit`` read the onset while VOUT collapsed at 4 to 6 V/ms, so the
       1 uF supplied 4 to 6 mA of the reading (79.5 to 81.9 mA at ss_hot
       against 74.3 to 76.2 mA from a DC bisection).
     - serious
     - The onset is read as the regulator's own current at the pin, outside
       the output capacitor, with the load rising at 20 mA/ms.
     - Rows ``limit_onset_low`` and ``limit_onset_high`` and their mismatch
       rows. ``limit`` gives 74.3 to 76.2 mA at ss_hot and 108.0 to 109.3 mA at
       ff_cold on the schematic, the figures of the bisection.
   * - 15
     - ss_cold and ss_hot, VIN 3.0 V: an operating point with the end-of-ramp
       comparator balanced, SS 35 to 58 mV below VREF and VOUT 1.712 to
       1.746 V, which the AC testbenches started from.
     - moderate
     - The soft-start dump is a copy of the tie into VREF, so SS is never left
       undriven below VREF. Positive feedback was tried and dropped (see the
       design notes).
     - The operating point with the AC testbenches' fallback at ss_cold and
       ss_hot, VIN 3.0 V, 36 Ohm to 18 kOhm (run outside CI, SS within
       0.06 mV of VREF), and ``loop``, ``psr`` and ``limit_loop`` at every
       corner.
   * - 16
     - ``regulation`` read windows that had not settled. After 50 mA to
       0.1 mA VOUT still fell at 80 to 100 mV/ms at the end of its 100 us
       window (1.8168 V against 1.8014 V settled, ff_hot).
     - moderate
     - Rises of 50 us and windows of 400 us, a 200 us ramp down to 0.1 mA
       with a 600 us window, and no figure at all when a point's mean moved
       more than 0.5 mV in the last 40 us of its window.
     - Rows ``vout_low``, ``vout_high`` and their mismatch rows.
   * - 17
     - The kit scales mismatch by its own ``mult``, not by ngspice's ``m``, so
       every multiplied device drew one unit's sigma (the pass array 8.5 mV
       instead of 0.27 mV).
     - moderate
     - Every kit device with ``m=N`` has ``mult=N`` too.
     - The mismatch rows, 30 samples at tt. Before and after are in the
       design notes.
   * - 18
     - Below 0.1 mA the loop was nearly unstable (9.2 degrees with only the
       divider as load at ff_cold), and at ff_hot VOUT crept to 1.844 V after
       30 ms as the driver's leakage times the pass-to-diode ratio outgrew the
       divider current.
     - moderate
     - The divider draws 33 uA and is the minimum load, and the lag zero sits
       near 2 kHz. The quiescent current rose to about 115 uA against the
       120 uA row.
     - Rows ``phase_margin_light`` (``loop_light``, no load and 10 uA, both
       ESR ends), ``vout_no_load`` (``noload``, 30 ms) and
       ``quiescent_current``.
   * - 19
     - ``startup_stress`` at 5.502 V (ff_cold): nodes kicked 2 mV past a rail
       at bias start.
     - moderate
     - Third attempt. The limiter's TAP is held by BLANK, the driver's
       ceiling node by a switch on OFF, and the sense cascodes' bias by
       another, which removed DRIVE, SRC, TAP and CASC from the worst pairs.
       The pass gate still rises 1.5 to 2 mV above VIN as the soft-start
       begins, and on the extracted core the limiter's CAPG about 4 mV above
       VIN as the blanking ends. Holding either costs phase margin or a
       redrawn channel (see the design notes).
     - Row ``startup_stress``, unmet and in ``signoff/pending`` with its best
       figure.
   * - 20
     - ff_cold, VIN 5.5 V, EN rising into a 10 mOhm short: the VIN current
       peaked at 510 mA 0.26 ms after EN and stayed near 414 mA until the
       blanking ended near 2.2 ms (256 mA at tt, 104 mA at ss_hot). The
       blanking removed the fold entirely, and the PMOS sense cascodes held
       the sense drains near 1.25 V while the pass drain sat at 0 V, so the
       pass device ran at 4 to 5 times its ratio.
     - serious
     - NMOS sense cascodes driven by a common-gate equaliser that holds each
       sense drain at VOUT down to a short, a threshold of 0.35 V so that the
       drain's floor is low, a 70 mA cap while BLANK is high or VOUT is low,
       and a clamp that keeps CAPG near the output device's threshold so
       the cap acts at once.
     - Row ``start_short_peak`` (``start_short``, largest VIN current from EN
       to the end of the run, at most 150 mA, corner supply and VIN 5.5 and
       3.0 V, which also prints the time above 150 mA), with
       ``start_short_circuit`` and ``start_current_load`` at every corner.
       The sign-off run of revision db2c398 gives at most 104.9 mA (ss_hot),
       extracted core.
   * - 21
     - ff_cold, VIN 5.5 V, running at 50 mA into 36 Ohm, a 10 mOhm short with
       a 100 ns edge: the VIN current peaked at 1094 mA and stayed above
       150 mA for 4.65 us (410 mA and 5.6 us at tt). VOUT's fall coupled
       through the pass device's C_gd onto GATE, and each limiter comparator
       integrates about 0.5 uA into its capacitor.
     - serious
     - Two fast paths that do not integrate. An NMOS with its gate on S1
       discharges CAPG once S1 passes its threshold, and one with its gate on
       S2 discharges FOLDG, switched on by VLOW while VOUT is low. The fold
       capacitor went to 5 pF for the fold loop's margin at a short.
     - Row ``short_fast_time`` (``short_fast``, time above 150 mA, at most
       1 us, corner supply and VIN 5.5 V, which also prints the peak), with
       ``limit_loop_stability``, ``phase_margin`` and ``undershoot`` at every
       corner. ``short`` prints the peak and the time above 150 mA of its
       1 us short too. The sign-off run of revision db2c398 gives at most
       0.70 us (tt), extracted core.
   * - 22
     - ss_hot, 10 mismatch samples: the onset's mean less three sigma was
       70.46 mA. I_cap = N V_TH / R_S followed R_S's absolute corner while
       V_TH was a divided copy of the reference, so the onset spanned 74.5 to
       110.3 mA over the corners and the tt mismatch rows did not reach the
       ends.
     - serious
     - V_TH is the IB_SNS line (a 1 uA copy of the IBIAS pin current)
       through ten 35 kOhm units, and R_S is twenty of the same units in
       parallel, so I_cap = 500 x 1 uA x 10 x 20 = 100 mA at every resistor
       corner and temperature. The units are drawn as one interleaved array.
     - Rows ``limit_onset_centred_low`` and ``limit_onset_centred_high``
       (80 to 110 mA at every corner), ``limit_onset_low_mismatch_ss_hot``
       and ``limit_onset_high_mismatch_ff_cold`` (30 samples, three sigma,
       the specification's 70 and 120 mA). The sign-off run of revision
       db2c398 gives 87.2 to 96.0 mA over the corners and 81.2 (ss_hot) and
       110.7 mA (ff_cold) at three sigma, extracted core.
   * - 23
     - The fold's margin over the 36 Ohm load line (3.78 mA at ss_hot) and the
       short-circuit current after a start into a short (3.78 mA at ss_hot,
       against 3 mA) had no mismatch run, and both are small currents at low
       current density.
     - moderate
     - The equalised sense drains remove the short-circuit current's
       dependence on VIN, and the fold offset was set for about 10 mA at
       every corner.
     - Rows ``fold_above_load_line_mismatch`` and ``short_circuit_mismatch``
       (30 samples, three sigma, ss_hot and ff_cold). The sign-off run of
       revision db2c398 gives a margin of 3.86 mA and 3.43 to 17.35 mA at
       ff_cold, extracted core.
   * - 24
     - tt, VIN 5.0 V, IBIAS at 1.6, 2.0 and 2.4 uA through its source
       impedance: the onset was 74.8, 94.3 and 104.3 mA (extracted core),
       -21% and +11%, because V_TH was a copy of the IBIAS pin's current
       through R_T. The specification gives the pin no tolerance and places
       the threshold on the reference.
     - serious
     - V_TH is a tap of VREF again, on a string of its own in refdiv whose
       upper leg is res_high_po and whose lower leg is n+ poly
       (res_generic_po), so V_TH rises with the corners and temperature where
       R_S does. The lowered cap shorts the lower leg's bottom part. IB_SNS
       and R_T are gone, and the thermal taps' string went to 4.8 MOhm, so
       the VREF load stays under 1 uA.
     - Rows ``limit_onset_ibias_shift`` (``ibias``, at most 5% over 1.6 to
       2.4 uA, tt), ``function_ibias_low`` and ``function_ibias_high`` (a
       start into 36 Ohm within 3% at both ends), with the onset rows at
       every corner and under mismatch. The sign-off run of revision 305647c
       gives 0.24% and 85.1 to 102.5 mA over the corners, extracted core.
   * - 25
     - ss_hot, VOUT forced down from 1.746 V: the fold line was 88.9 mA at
       its top, 87.0 mA at 1.71 V and 77.8 mA at 1.5 V (extracted core), so
       the second mirror already lowered the limit at the onset. The fold
       level's slope (0.39 of VOUT) put the fold line level with the cap near
       VOUT 1.71 V.
     - moderate
     - The fold level's slope is 0.5 with its offset kept at 62 mV, which
       puts the knee near VOUT 1.2 V with the short-circuit current
       unchanged.
     - Row ``limit_flat_to_1v5`` (``foldback``, largest fall of the limit line
       from VOUT 1.74 V down to 1.5 V, at most 2%, every corner). The
       sign-off run of revision 305647c gives at most 0.44%, extracted core.
   * - 26
     - A clean clone's ``.ci/run`` of revision c8c6f53 took 4384 s on 8 cores
       with other work on the machine. ``limit`` and ``foldback`` used 60% of
       sign-off's CPU, because each started the regulator afresh at every VIN
       level with a 1 us step, and their mismatch rows repeat them 30 times
       at three corners.
     - moderate
     - Both testbenches start once and reach the other VIN levels by supply
       edges, with a 10 us step and a 30 mA/ms load ramp (see
       ``doc/design_notes.rst`` for the comparison with runs ten times
       slower).
     - The clean clone's ``.ci/run`` of revision 305647c took 1494 s on 8
       cores.
   * - 27
     - ss_cold, VIN swept down at 1.6 V/ms with 50 mA: the 2% point read
       583.2 mV (extracted core), but it was the lag network trailing the
       ramp. A DC sweep from a transient operating point gives 406.7 mV
       there. The testbench's reading had been taken as the reason the lag
       capacitor could not grow, which held the no-load phase margin at
       47.6 degrees (ff_cold).
     - moderate
     - ``dropout`` holds 5 mV steps of VIN for 400 us each and prints the
       pass current at the 2% point (384.4 mV at ss_cold). The steps are
       still short of settled there (389.4 mV with 4 ms steps), which stays
       open in ``signoff/pending``. The lag
       capacitor went from 73 to 88 units and the driver stage from L 2 to
       L 1 um (see ``doc/design_notes.rst``).
     - Row ``dropout`` on the settled testbench at every corner, rows
       ``phase_margin_50`` and ``phase_margin_light_50`` (at least 50 degrees,
       every corner).
   * - 28
     - ff_hot and ff_cold, VIN 5.5 V, the six start-ups of ``startup`` on the
       extracted core: the largest device voltage was 5.510 and 5.503 V after
       three attempts that slowed edges with about 140 pF of MIM capacitors.
       Diodes at zero current, the pass gate after its pull-up opened, the
       error amplifier's tail and the sense equaliser outputs were each left
       without a driven path at some instant, and the next fast edge pushed
       them a few millivolts past a rail.
     - serious
     - Every node has a driven path through the start-up: idle diodes are
       grounded while their tails are cut, GATE has a 62 nA hold from OFF
       until the blanking ends, OFFB fades over about 50 us, the equaliser
       outputs stop on diode ceilings and IB_OTA has a floor. About 25 pF of
       capacitors went (see ``doc/design_notes.rst``).
     - Row ``startup_stress`` at every corner, with the rows the hold and the
       floors could move (``phase_margin_light``, the limit rows,
       ``thermal_hysteresis``). The row is still open by 0.4 mV (5.5004 V at
       ff_cold, sign-off run of revision fe6cf75) and stands in
       ``signoff/pending``.
   * - 29
     - The UVLO's thresholds had no testbench, so nothing showed that the
       part runs from 3.0 V at every corner, and the thermal hysteresis read
       18.96 C at ff transistors with high resistors and capacitors in a
       crossing run made before the limiter's redesign.
     - moderate
     - ``uvlo`` ramps the bias block's supply at 0.4 V/s and reads both
       thresholds, and ``uvlo_fall`` takes the whole part from the corner
       supply down through the falling threshold into 36 Ohm. The
       crossings were rerun on the present design.
     - Rows ``uvlo_rising`` (at most 2.9 V), ``uvlo_hysteresis`` (at least
       50 mV) and ``uvlo_falling_vout`` (at most 1.854 V), every corner and
       every crossing, and ``thermal_hysteresis`` in ``make crossings``
       (``doc/crossings.rst``).
   * - 30
     - ff at VIN 3.0 V and ss_lowrc_cold, which ``short_fast`` does not
       run: a short while running stays above 150 mA past 0.55 us.
     - moderate
     - Documents state that time at the corner supply and VIN 5.5 V.
     - ``crossings-short-fast`` in ``signoff/pending``.
