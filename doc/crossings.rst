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

Worst figure of each row over the six crossing corners, from the run of this
revision (extracted core).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Result
   * - function
     - 1.746 to 1.854 V
     - 1.7985 V
     - ss_lowrc_hot
     - met
   * - vout_low, vout_high
     - 1.746 to 1.854 V
     - 1.7982 to 1.8024 V
     - ff_highrc_hot
     - met
   * - dropout
     - at most 600 mV
     - 587.8 mV
     - ff_highrc_cold
     - met
   * - phase_margin
     - at least 45 deg
     - 43.3 deg
     - ff_highrc_cold, 50 mA, 20 mOhm
     - missed
   * - phase_margin_light
     - at least 45 deg
     - 50.9 deg
     - ss_lowrc_hot
     - met
   * - vout_no_load
     - 1.746 to 1.854 V
     - 1.8131 V
     - ff_highrc_hot
     - met
   * - limit_onset_low, limit_onset_high
     - 70 to 120 mA
     - 73.2 to 111.6 mA
     - ff_highrc_hot, ss_lowrc_cold
     - met
   * - short_circuit
     - 3 to 20 mA
     - 5.65 to 14.35 mA
     - ss_lowrc_hot
     - met
   * - fold_above_load_line
     - at least 0 mA
     - 3.69 mA
     - ss_lowrc_hot
     - met
   * - restart
     - 1.746 to 1.854 V
     - 1.7984 V
     - ss_lowrc_hot
     - met
   * - start_current_load
     - 1.746 to 1.854 V
     - 1.7984 V
     - ss_lowrc_hot
     - met
   * - start_short_circuit
     - 3 to 20 mA
     - 3.68 to 14.11 mA
     - ss_lowrc_hot
     - met
   * - startup_overshoot
     - at most 1.854 V
     - 1.8132 V
     - ff_highrc_hot
     - met
   * - startup_stress
     - at most 5.5 V
     - 5.504 V
     - ss_cold_5v5
     - missed, as at the sign-off corners
   * - limit_loop_stability
     - at least 45 deg
     - 51.2 deg
     - ff_highrc_cold
     - met
   * - thermal_trip (stretch)
     - 135 to 165 C
     - 154.1 to 159.8 C
     - 
     - met
   * - thermal_hysteresis (stretch)
     - at least 20 C
     - 18.96 C
     - ff_highrc_cold, ff_highrc_hot
     - missed
   * - thermal_release_above_range
     - at least 125 C
     - 131.9 C
     - ff_hot_3v0
     - met
   * - ramp_overshoot (10 ms ramp, EN at VIN)
     - at most 1.854 V
     - 1.8023 V
     - ss_cold
     - met
   * - ramp_regulates (10 ms ramp, EN at VIN)
     - 1.746 to 1.854 V
     - 1.7989 V
     - ss_cold
     - met

Findings
--------

Phase margin of 43.3 degrees at 50 mA and 20 mOhm (ff_highrc_cold)
   The 50 mA, 20 mOhm case crosses over at 794 kHz with 43.3 degrees. The
   likely cause is the higher capacitance of the extracted wiring and the
   lag network at high capacitors, which has not been separated by a run. The same case gives 49.96
   degrees at ff_cold in the sign-off run, where the passives are low. With
   the driver stage at L 1 um and 88 lag units (revision 25e818d, see the
   design notes) ``loop`` alone at this crossing gives 49.1 degrees at
   1.03 MHz, and ``loop_light`` 53.1 degrees. The table above is from the
   earlier run and was not redone.

Thermal hysteresis of 18.96 C (ff_highrc_cold and ff_highrc_hot)
   The trip is 156.7 C and the release 137.8 C there. The cause has not been
   analysed yet. This is a stretch row and gates nothing. It is listed in
   ``signoff/pending``.

Start-up stress of 5.504 V (ss_cold_5v5)
   The same nodes as at the sign-off corners (see the design notes). It stays
   with the row in ``signoff/pending``.

Limit-loop onset set by the driver's ceiling (ss_lowrc_cold)
   In a first run of this configuration, before the repairs of the limiter and
   the soft-start, the limit-loop probe at the onset found the limiter idle at
   ss_lowrc_cold, because at VIN 3.0 V and -40 C the pass device near triode
   reached the driver's ceiling at about the cap current. In this run the
   probe finds the loop at every crossing corner (88.2 degrees at the onset
   there).
