Crossings
=========

Each block's testbench was run once at the crossings of the specification's
ranges, outside CI, by ``make crossings`` (``crossings/crossings.toml``,
``signoff sim`` without mismatch samples). ldo_core was taken from its
extracted layout (C only) and the other blocks from their schematics, as in
``signoff/marfold.toml``. The limits are the specification's.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Transistors
     - VIN
     - Temperature
     - Resistors and capacitors
   * - ss_cold_5v5
     - ss
     - 5.5 V
     - -40 C
     - high
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 125 C
     - low
   * - ss_lowrc_cold, ss_lowrc_hot
     - ss
     - 3.0 V
     - -40 C, 125 C
     - low
   * - ff_highrc_cold, ff_highrc_hot
     - ff
     - 5.5 V
     - -40 C, 125 C
     - high
   * - ss_cold (10 ms supply ramp only)
     - ss
     - 3.0 V
     - -40 C
     - high

Results
-------

Worst figure of each row over the six crossing corners, from ``make crossings``
on revision eca754e (extracted core). The dropout row was run again with the
testbench of revision 710b22a, which rests 2 ms at 2.4 V before its steps,
because the earlier testbench refused its figure at five crossings. The
circuits of the two revisions are the same.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Result
   * - function
     - 1.746 to 1.854 V
     - 1.7987 V
     - ss_lowrc_hot
     - met
   * - vout_low, vout_high
     - 1.746 to 1.854 V
     - not measured
     - ff_highrc_hot
     - not measured, the regulation windows did not settle
   * - dropout
     - at most 600 mV
     - 409.7 mV
     - ss_lowrc_hot
     - met, lockout at the 2% point
   * - phase_margin
     - at least 45 deg
     - 49.1 deg
     - ff_highrc_cold, 50 mA, 20 mOhm
     - met
   * - phase_margin_light
     - at least 45 deg
     - 52.9 deg
     - ff_highrc_cold
     - met
   * - vout_no_load
     - 1.746 to 1.854 V
     - 1.8112 V
     - ff_highrc_hot
     - met
   * - limit_onset_low, limit_onset_high
     - 70 to 120 mA
     - 67.4 to 125.3 mA
     - ff_highrc_hot, ss_lowrc_cold
     - missed
   * - short_circuit
     - 3 to 20 mA
     - 9.19 to 11.46 mA
     - ss_lowrc_hot
     - met
   * - fold_above_load_line
     - at least 0 mA
     - 9.16 mA
     - ss_lowrc_hot
     - met
   * - restart
     - 1.746 to 1.854 V
     - 1.7987 V
     - ss_lowrc_hot
     - met
   * - start_current_load
     - 1.746 to 1.854 V
     - 0.011 V
     - ff_highrc_hot
     - missed
   * - start_short_circuit
     - 3 to 20 mA
     - 9.12 to 11.39 mA
     - ss_lowrc_hot
     - met
   * - startup_overshoot
     - at most 1.854 V
     - 1.8843 V
     - ff_highrc_hot
     - missed
   * - startup_stress
     - at most 5.5 V
     - 5.5259 V
     - ff_highrc_cold
     - missed
   * - limit_loop_stability
     - at least 45 deg
     - not measured
     - ss_lowrc_cold, ss_lowrc_hot
     - not measured there, the limiter is idle at the onset
   * - thermal_trip (stretch)
     - 135 to 165 C
     - 154.1 to 157.6 C
     - 
     - met
   * - thermal_hysteresis (stretch)
     - at least 20 C
     - 19.57 C
     - ff_highrc_cold, ff_highrc_hot, ss_cold_5v5
     - missed
   * - thermal_release_above_range
     - at least 125 C
     - 131.9 C
     - ff_hot_3v0
     - met
   * - ramp_overshoot (10 ms ramp, EN at VIN)
     - at most 1.854 V
     - 1.8024 V
     - ss_cold
     - met
   * - ramp_regulates (10 ms ramp, EN at VIN)
     - 1.746 to 1.854 V
     - 1.7991 V
     - ss_cold
     - met
   * - uvlo_rising
     - at most 2.9 V
     - 2.413 V
     - ss_lowrc_hot
     - met
   * - uvlo_hysteresis
     - at least 50 mV
     - 218 mV
     - ff_highrc_hot
     - met
   * - uvlo_falling_vout
     - at most 1.854 V
     - 1.7993 V
     - ff_highrc_hot
     - met

Findings
--------

Phase margin of 49.1 degrees at 50 mA and 20 mOhm (ff_highrc_cold)
   The earlier run gave 43.3 degrees here. The driver stage at L 1 um and the
   157 pF lag capacitor (see ``doc/design_notes.rst``) bring it above the
   specification's 45 degrees. The no-load margin is 52.9 degrees there.

Current-limit onset of 67.4 mA (ff_highrc_hot) and 125.3 mA (ss_lowrc_cold)
   Both lie outside 70 to 120 mA. The same ``limit`` testbench gives
   67.42 mA at ff_highrc_hot on revision 6551307, before this revision's
   changes, and the earlier crossing run, made before the limiter's redesign,
   gave 73.2 mA at its worst. The crossings had not been run on the
   redesigned limiter until now. At the sign-off corners the onset is 85.1 to 102.6 mA. The cause has not been
   analysed. It is listed in ``signoff/pending``.

Start into a 50 mA load and start-up overshoot (ff_highrc_hot)
   A start into a 50 mA constant-current load stays at 0.011 and 0.76 V (its
   two supplies), and a start into 36 Ohm overshoots to 1.884 V. Revision
   6551307 gives 0.011 and 0.71 V and 1.891 V there. During
   a start the cap is lowered to about 70% of the onset, and with the onset
   at about 67 mA that is below the 50 mA load, which fits both. It is
   listed in ``signoff/pending`` with the onset.

Start-up stress of 5.5259 V (ff_highrc_cold)
   In the start-ups into 36 Ohm the node between the fold's fast-path switch
   and its device (FASTS) is pulled about 26 mV below ground as the blanking
   ends. At the sign-off corners the row is open by 0.4 mV (see
   ``signoff/pending``).

Thermal hysteresis of 19.57 C (ff_highrc_cold, ff_highrc_hot) and 19.61 C (ss_cold_5v5)
   The three crossings below 20 C are those at VIN 5.5 V with high
   resistors and capacitors, and at the sign-off corners the hysteresis is
   lowest at ff, also at VIN 5.5 V (19.35 C). This is a stretch row and gates
   nothing. It is listed in ``signoff/pending``.

Rows not measured
   At ff_highrc_hot the regulation testbench's windows did not settle, so it
   printed no VOUT figure. At ss_lowrc_cold and ss_lowrc_hot the limit-loop
   probe at the onset found the loop gain below one at 1 mHz, so the limiter
   does not act there at the testbench's onset. Both are listed in
   ``signoff/pending``.

Dropout at the lockout (ss_cold_5v5, ss_lowrc_cold, ss_lowrc_hot)
   At these crossings the lockout asserts at the 2% point, and the figure is
   read where VOUT collapses (see ``signoff/pending`` on the reading).
