Design notes
============

Each entry is a failure met while designing marfold, with what caused it and
what was changed. Every figure comes from a schematic run unless it says
"extracted core", which means the sign-off testbenches with ldo_core taken from
its layout (C only) and the other blocks as schematic. Figures named with a
testbench come from that testbench in ``benches/`` run through ``signoff sim``
at the corner given. The others come from block testbenches that were run
outside the repository while each block was designed.

Error amplifier and driver
--------------------------

Light-load phase margin of 36.5 degrees (ff_cold, 0.1 mA)
   The gate pole sat near 45 kHz instead of the 400 kHz that K = 200
   predicts. The gate diode runs at a VDS of 0.45 to 0.8 V against the pass
   device's 3.7 V, and the kit's DIBL makes the real pass-to-diode ratio about
   2200 at 0.1 mA (444 at 50 mA). We degenerated the input pair (15 kOhm) and
   placed the lag network (540 kOhm, 100 pF) so that the mid-band gain is
   about 42 with its zero near 3 kHz.

Phase margin of 7 degrees (ff_cold, 50 mA, 0.5 Ohm)
   After raising only the lag resistor, the flat loop gain above the ESR zero
   crossed unity near 39 MHz. We lowered the OTA's gm and let the larger
   output-node capacitance roll the gain off near 1 MHz.

VOUT 1.783 V (ss_hot, VIN 3.0 V, 50 mA)
   The first common-source stage (W 8, L 2) needed 2.35 V on its gate because
   the 5 V NMOS is weak when hot, so the OTA ran out of range. The stage is now
   W 48, L 2.

VOUT 1.863 V (ff_hot, VIN 5.5 V, 0.1 mA)
   The OTA output fell to 0.37 V and the narrow NMOS output cascode went into
   triode. The NMOS mirror and cascode are now W 80 with a 0.29 V cascode
   drop.

OTA gain of 35 to 48 dB at ss_hot
   The kit's L 2 um bin of pfet_g5v0d10v5 gives a substrate current of about
   2% at VSD 1.7 V, which the L 1 um and L 4 um bins do not. The PMOS cascodes
   are L 1 um.

Dropout of 607 mV at ss_hot
   A larger PMOS cascode drop (0.58 V) lowered the top of the OTA's output
   range. The drop went back to 0.48 V, together with the wider
   common-source stage.

Phase margin of 9.2 degrees with only the divider as load (ff_cold)
   With 5 uA in the divider, the pass device and the gate diode ran deep in
   weak inversion. The crossover fell to 1.8 kHz, inside the lag network's
   phase dip, with the gate pole just above it (23.5 degrees at tt, 22.0
   degrees at 10 uA). The divider now draws 33 uA and is the regulator's
   minimum load, and the lag zero moved down to about 2 kHz (600 kOhm,
   130 pF, 17.5 kOhm degeneration). The least figure is 47.1 degrees
   (``loop_light``, ff_cold).

VOUT 1.844 V after 30 ms at no load (ff_hot)
   With the OTA at its lowest output (0.15 V) the driver stage still leaked
   about 5 nA, and the pass-to-diode ratio of about 1000 turned that into
   6 uA, more than the divider drew. The 33 uA divider absorbs it, and VOUT
   reads 1.8067 V (``noload``, ff_hot).

Dropout of 640 mV with a 200 pF lag capacitor (ss_cold)
   A larger lag capacitor slowed the lag network's settling. In the 1.6 V/ms
   sweep the OTA output trailed by a few millivolts at the pass device's knee,
   where VOUT moves about seven times as much as GATE (``dropout``). The
   capacitor was held at 130 pF, which gives 591 mV.

VOUT mismatch rows missed with an 810 kOhm lag resistor (tt, 30 samples)
   Keeping the mid-band gain with a larger lag resistor needs a lower OTA gm,
   and the load mismatch referred to the input then rose. Sigma went from
   about 12.5 to 16.5 mV (1.7438 and 1.8568 V, ``regulation``). The resistor
   is 600 kOhm.

Phase margin of 47.6 degrees at no load and 50.0 degrees at 50 mA (ff_cold, extracted core)
   Both met the specification's 45 degrees but left little for the crossings
   (43.3 degrees at 50 mA, 20 mOhm, ff transistors with high resistors and
   capacitors at -40 C). At 50 mA with 20 mOhm the crossover (813 kHz) lay
   above the OTA's output pole near 580 kHz (the 600 kOhm lag resistor on
   about 0.46 pF at DRIVE, by our estimate), and the common-source stage's
   W 48, L 2 um gate was a large part of that capacitance. At no load the crossover (6.3 kHz) sits
   between the lag zero (2 kHz) and the gate pole (about 15 kHz at ff_cold),
   so the phase peaks near 48 degrees wherever the crossover goes. The stage
   is now W 24, L 1 um, the same W/L with a quarter of the gate area, and the
   lag capacitor is 88 units (157 pF), which the stepped dropout testbench
   allows (see the dropout entries under Testbenches). The rows
   ``phase_margin_50`` and ``phase_margin_light_50`` hold both cases at
   50 degrees. The figures below are from ``signoff sim`` of revision
   25e818d with the extracted core, least or greatest over each testbench's
   cases. At the crossing of ff transistors with high resistors and
   capacitors (-40 C, VIN 5.5 V) the 50 mA, 20 mOhm case now gives 49.1
   degrees and no load 53.1 degrees (``crossings/crossings.toml``, same
   revision).

   .. list-table::
      :header-rows: 1

      * - Row (figure)
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - phase_margin_50 (least, deg)
        - 62.6
        - 59.1
        - 68.0
        - 58.4
        - 68.2
      * - phase_margin_light_50 (least, deg)
        - 60.4
        - 69.3
        - 60.5
        - 51.4
        - 76.3
      * - undershoot (greatest, mV)
        - 15.8
        - 13.3
        - 22.6
        - 11.1
        - 20.5
      * - psr_1k (dB)
        - 59.9
        - 64.6
        - 60.7
        - 54.9
        - 50.07
      * - limit_loop_stability (least, deg)
        - 73.2
        - 84.4
        - 86.2
        - 53.6
        - 83.4
      * - startup_overshoot (V)
        - 1.8044
        - 1.8025
        - 1.8055
        - 1.8036
        - 1.8097
      * - model_agreement (%)
        - 1.12
        - 2.15
        - 0.99
        - 1.23
        - 0.74

   Before the change the same testbenches gave 47.6 degrees (no load) and
   50.0 degrees (50 mA) at ff_cold and 51.5 dB at ff_hot (revision 6551307).
   ``function`` reads 1.7989 to 1.7991 V and ``regulation`` 1.7981 to
   1.8018 V over the five corners.

PSR of 47.4 to 49.3 dB at ff_hot with a larger lag network (extracted core)
   A lower lag zero takes loop gain from 1 kHz, and PSR at 1 kHz and 10 mA
   follows that gain. With 110 lag units the no-load margin at ff_cold was
   53.9 degrees but PSR fell to 49.3 dB, and 450 kOhm with 146 units gave
   54.9 degrees and 47.4 dB. With the ripple on bias, refdiv and thermal
   alone PSR is 95.8 dB, and on the schematic the OTA on a clean supply
   raises it only from 51.8 to 54.1 dB, so most of the ripple comes in
   through the pass device and is held down by the loop. The stage at L 1 um
   costs 0.4 dB through its output conductance. The capacitor stops at 88
   units, which leaves PSR 0.07 dB above the stretch row at ff_hot. More
   margin on either side needs a higher gate pole at no load (the
   pass-to-diode ratio is about 2200 there) or less ripple through the pass
   device. These runs used copies of the extracted netlist with units or
   segment lengths changed, outside the repository.

Feed-forward capacitor across the lag resistor, not taken
   An 8 pF capacitor from DRIVE across the first 192 kOhm of the lag
   resistor lowers the amplifier's gain above about 100 kHz without touching
   1 kHz. It raised the 50 mA, 20 mOhm margin from 50.0 to 61.2 degrees but
   cost 0.8 degrees at no load (ff_cold, extracted netlist copy with an ideal
   capacitor). The shorter stage gives most of that gain at 50 mA with
   nothing added on DRIVE, whose wiring already costs phase there.

Limiter and sense mirrors
-------------------------

Cascode gate below ground
   With the follower and cascode wells on VIN, their VSG at VOUT 1.8 V is about
   1.9 V and the cascode gate would have to sit below ground. Each of them now
   has its own well, tied to its source.

Onset 6% low with one shared limit node
   Both comparators pulled down one node, and near the corner of the fold line
   the two soft transitions added. Each comparator now integrates on its own
   node and drives its own output device.

Short-circuit current of 28.5 mA (tt, VIN 5.5 V)
   At a short the sense drains sit about 1 V above VOUT, so the pass device
   sees 1 V more VSD than the sense devices. In the kit model its
   impact-ionisation current at VSD 5.5 V is several times its channel current
   at a few milliamps. The fold offset went from 0.1 V to 41 mV, which gives
   9 to 10 mA at VIN 5.5 V and 4.5 mA at VIN 3.0 V.

Fold line below the cap at 1.746 V
   The lower offset dropped the fold line under the cap near the top of the
   range (89.7 mA against 91.6 mA). The slope of the fold level went from 0.625
   to 0.69 of VOUT.

Start into a constant-current load held near 0 V (tt, VIN 3.0 V)
   With 50 mA drawn from the start, VOUT stayed at 0.12 to 0.13 V (tt) and
   0.08 V (ss_hot) at VIN 3.0 and 3.3 V for a load that eases off below
   0.5 V, and at 4.8 and 11.3 mV (tt, VIN 3.0 and 5.5 V) for a load that keeps
   its current down to 50 mV (``start_load`` on the earlier design). The fold
   line follows VOUT through the soft-start, so near 0 V it gives little more
   than I_sc, the load takes all of it, and the FB clamp then holds SS, so the
   ramp never ends. BLANK now grounds the fold comparator's tail from OFF until
   the end-of-ramp comparator fires, or until a timer in refdiv runs out when
   the ramp is held. The timer is the ramp's own unit current into 1.5 times
   its capacitor, compared with VREF, and ends the blanking 2.17 to 3.27 ms
   after EN rises (``start_short``, five corners).

Pass current of up to 510 mA while the fold is blanked (ff_cold, VIN 5.5 V)
   In a start into a hard short only the first mirror limits until the
   blanking ends. The cap loop did regulate there (S1 at 0.59 V), but the PMOS
   sense cascodes held the sense drains near 1.25 V while the pass drain sat at
   0 V. At VSD 5.5 V a pass unit carries 1.3 times its current at 5.3 V and
   about 4 times its current at 4.25 V (a DC sweep of one W 4, L 0.5 unit at
   ff, -40 C), so the pass device ran at 4 to 5 times its ratio against the
   sense devices. The VIN current peaked at 510 mA and stayed above 400 mA for
   about 2 ms (``start_short``, ff_cold, on the core as it was). The sense
   cascodes are now NMOS devices driven by a common-gate equaliser that holds
   each sense drain at VOUT, so the drains follow a short down to within
   about 50 mV of the sense resistor. The threshold moved from 0.6 to 0.35 V
   so that the resistor's own drop, and with it the drain's floor, is smaller.
   While BLANK is high or VOUT is low the cap is 70 mA (three of the ten
   threshold units shorted). The start into a short then peaks at 104 mA
   (``start_short``, schematic, five corners).

Onset 79.7 mA at ss_hot with the threshold from the bias current
   With V_TH a tap of VREF, I_cap = N V_TH / R_S followed R_S's corner and
   temperature (74.5 mA at ss_hot to 110.3 mA at ff_cold). V_TH is now the
   IB_SNS line (1 uA) through ten 35 kOhm units, and R_S is a group of the
   same units in parallel, so the cap is 500 x 1 uA times the unit count
   ratio. With eighteen units in R_S (90 mA) the onset read 79.7 to 87.7 mA
   (``limit``, schematic), below the 80 mA we keep for mismatch at ss_hot.
   Twenty units (100 mA) give 88.5 to 97.3 mA.

VIN current of 145 mA as the blanking ended (ff_cold, VIN 5.5 V)
   With the cap lowered by BLANK alone, the end of the blanking raised the cap
   from 70 to 100 mA before the fold comparator had pulled FOLDG down, and the
   sense reading at VOUT = 0 is still about 1.3 times low. VLOW, a VOUT-low
   detector, now keeps the cap at 70 mA while VOUT is below about one NMOS
   threshold, so the fold takes over from 90 mA.

VIN current of 145 mA as the driver first turned on (ff_cold, VIN 5.5 V)
   Idle, CAPG sat at VIN. When the OTA first pulled GATE down at a start into a
   short, the cap comparator's 0.5 uA needed about 5 us to bring CAPG to the
   output device's threshold, and the current overshot the 70 mA cap to
   145 mA. A replica clamp now holds CAPG about one output VSG below VIN, so
   the output device idles near 0.1 uA and acts at once (peak 96 mA).

Phase margin of 34 degrees at 0.1 mA with the CAPG clamp (ff_cold)
   The first clamp idled the cap output device at 0.6 uA. The driver then
   carried that current at no load, and the OTA's output moved up into a range
   of higher gain, which put the crossover at 103 kHz. The clamp's replica
   current is now 50 nA, and the margin is back at 56.5 degrees
   (``loop``, schematic).

Short while running above 150 mA for 4.6 to 5.6 us
   From 50 mA into 36 Ohm, a 10 mOhm short with a 100 ns edge pulled GATE down
   0.66 V through the pass device's C_gd, and the VIN current peaked at 0.4 to
   1.1 A (``short_fast``). Each comparator integrates about 0.5 uA into its
   capacitor, so CAPG needed microseconds to move. An NMOS from CAPG with its
   gate on S1 took it to 1.4 to 3.7 us. Its threshold is 0.55 to 0.95 V over
   the corners, against the 0.35 V threshold, so it lets go near twice the
   cap. A second one on S2 into FOLDG is switched on by VLOW. With VOUT low
   the fold holds S2 under 0.3 V, so that device can have a threshold close to
   the fold's working range without ever acting in it. The time above 150 mA
   is now 0.34 to 0.71 us (``short_fast``, schematic).

Short while running above 150 mA for 1.44 us on the extracted core (ss_cold)
   The wiring capacitance slowed VLOW, pulled up by 0.5 uA, and the equaliser
   outputs X1 and X2, pulled up by 0.25 uA. At the short the GATE kick lifted
   the sense drains to near VIN, and X1 followed on its 0.25 uA alone, so S1
   and S2 rose late. A 0.2 pF capacitor from each drain to its X was tried
   first. It coupled X back down as the drain fell and gave 1.2 us at tt
   (schematic). A small copy of the pass current (W 1, L 8 on the pass gate)
   now feeds each X, and VLOW's pull-up is four units (1 uA). The S1 device is
   switched by VLOW too, which removed its 31 nA leak into CAPG at 125 C. The
   thermal sweep's trip at ff read 153.0 C before this and 155.0 C after it on
   the schematic. The
   time above 150 mA is 0.32 to 0.70 us (``short_fast``, extracted core,
   sign-off run of revision db2c398).

Start-up stress of 5.559 V with the VOUT-low switch below it (ff_cold)
   The fast path's switch sat under the S2 device, and its source node floated
   60 mV below ground while VLOW was low. The switch is now on top. VLOW itself
   snapped from 0 V to VIN within a microsecond as the limiter's bias came up,
   and kicked EQG 19 mV and VLOW 5 mV below ground. VLOW is clamped near 1.8 V
   by two NMOS diodes and has 0.1 pF to ground, and EQG has 0.5 pF to VOUT.
   The equaliser outputs X1 and X2 still rose 3 to 12 mV above VIN as the
   soft-start began (``startup``, schematic), until they were given ceilings
   (see Device stress at start-up).

Fold loop margin of 44.6 degrees at a short (ff_cold)
   With the sense drains following VOUT, the fold loop at a short crossed over
   at 3.3 MHz, among the poles of the sense equalisers. The fold capacitor is
   now 5 pF, which puts the crossover near 1.9 MHz with 63 degrees
   (``limit_loop``, schematic).

Extracted core simulated four times slower
   Every finger drawn is a device of its own in the extracted netlist, and the
   300 copies of the ceiling unit and the 122 sense cascode units made the
   core 831 devices (20 s against 3 s for ``function`` at tt). The ceiling is
   now 30 units of W 20 um and each cascode 12 units of W 15 um, which gives
   about 460.

Sense cascode bias 0.18 V below ground at a fast VIN ramp (extracted core, ff_hot)
   With the bias line and VOUT both at 0 V, CASC had no driven path. D1 and D2
   rose to about 1 V with VIN and then discharged through the cascodes into
   S1 and S2, and their gate capacitance pulled CASC to -0.18 V (``startup``,
   5.682 V). A switch on OFF now holds CASC at ground while the part is off.

Power-limit line scaled as it was: 46.6 mA at VIN 5.5 V (ff_hot)
   After the limiter's redesign the variant's line was first scaled exactly,
   11.5 threshold units for R_P (a 115 mA start) and R_D kept at 1.43 MOhm
   (20 mA/V). Below the cap the sense drains sit up to 0.3 V under VOUT, and
   with S1 near 0.2 V the comparator's offsets are a large part of the
   signal, so the limit at VIN 5.5 V spread from 46.6 mA (ff_hot) to 70.4 mA
   (ss_cold, 267 mW), wider than the window between 50 mA and 275 mW
   (``plim_limit``, schematic). The line now starts at 85 mA (8.5 units) and
   falls 6.4 mA/V (R_D 3.3 MOhm), which gives 52.7 to 68.5 mA and at most
   259.5 mW (sign-off run of revision db2c398).

Model onset 9.4% off at ff_hot
   With the threshold at 0.35 V the model's cap, N V_TH / R_S, ran high at
   ff_hot and VIN 5.5 V. The cap comparator's tail gives 1.15 uA but its
   pull-up only 0.54 uA, not half the tail, and the S1 fast path then leaked
   about 31 nA into CAPG, so S1 settled 30 mV under V_TH. A block run of its
   own (``benches/model/trip.sp``) now finds the S1 level where the
   comparator's current into CAPG balances, and the model uses it in place
   of V_TH. The agreement is 0.7 to 2.1% (``model``, extracted core).

Onset following the IBIAS pin (tt, -21% and +11% for IBIAS -/+20%)
   With V_TH made from a 1 uA copy of the IBIAS pin's current through R_T,
   the onset was 74.8, 94.3 and 104.3 mA at 1.6, 2.0 and 2.4 uA (extracted
   core). V_TH is now a tap of VREF on a string of its own in refdiv, 0.4 uA
   through 3 MOhm, and the lowered cap shorts the bottom of its lower leg to
   ground. The onset now moves 0.24% from 1.6 to 2.4 uA (``ibias``, sign-off
   run of revision 305647c, extracted core). The thermal taps' string went
   from 1.6 to 4.8 MOhm, so that the two strings together draw at most
   0.83 uA from VREF. That figure is from ff_cold, where the resistors are
   lowest, in a run of the ``start_short`` deck outside the repository with a
   measure of the VREF source added.

Onset spread of a res_high_po tap (an estimate, 73 to 113 mA)
   With R_T gone, I_cap = N V_TH / R_S follows R_S, and the kit's 35 kOhm
   unit is 1.189, 1.089, 0.842 and 0.919 times its tt value at ss_hot,
   ss_cold, ff_cold and ff_hot (DC runs of the unit with the sign-off
   corners' model files). Scaled by those factors, the onset of the design
   with R_T (87.2 to 96.0 mA, ``limit`` at revision c8c6f53, extracted core)
   becomes 73 to 113 mA for a tap of res_high_po alone, which the centred
   rows at 80 and 110 mA cannot hold. The n+ poly resistor moves further:
   at W 0.33 um its value is 1.37 and 0.76 times its tt value at ss_hot and
   ff_cold, because its sheet resistance, its temperature coefficient and
   the poly width bias of the MOS corner all push it the same way as R_S.
   With the lower leg of the tap in n+ poly, V_TH is 0.383 V at ss_hot and
   0.315 V at ff_cold against 0.342 V at tt (DC runs of the string alone),
   and the onset spans 85.1 to 102.5 mA (``limit``, sign-off run of revision
   305647c, extracted core).

Fold knee at the onset (ss_hot)
   The fold level's slope of 0.39 put the fold line level with the cap near
   VOUT 1.71 V, so at ss_hot the limit was 88.9 mA at VOUT 1.746 V, 87.0 mA
   at 1.71 V and 77.8 mA at 1.5 V (``foldback``'s forcing source, revision
   c8c6f53, extracted core). The slope is now 0.5, with the offset kept at
   62 mV by a longer TAP resistor, so the short-circuit current does not move
   and the knee sits near VOUT 1.2 V (the model's fold line at tt). The limit
   line falls at most 0.44% from 1.74 V down to 1.5 V (``foldback``,
   sign-off run of revision 305647c, extracted core).

Layout
------

FOLDG shorted to VIN on metal 4 (drawn core)
   With the fold capacitor at 5 pF the two compensation arrays differed in
   size, and the smaller array's top-plate bar ran over the larger one's
   bottom-plate contact. The arrays' sizes are set in one place and their tops
   are level, so each bar clears the other contact (LVS and DRC clean).

VLOW capacitor at 5 um failed DRC and LVS
   A 5 by 5 um MIM left metal 4 slivers under 0.3 um at its top-plate contact
   and opened VLOW's net. The capacitor stays 7 by 7 um (0.1 pF).

Bias, reference taps, soft-start and thermal shutdown
------------------------------------------------------

Bias lines moving 10 to 20% with VIN
   Plain long-L mirrors drifted with VIN, and at ss_cold the impact-ionisation
   current of L 2 um PMOS cascodes with 4 V across them added to the lines. The
   mirrors have self-biased cascodes of L 8 um on both sides, ratios are counts
   of identical units, and enable acts on the gates, not in the sources.

UVLO threshold spread of 1.61 to 2.22 V
   An NMOS VGS scaled by a divider carried its full temperature coefficient.
   The reference NMOS now runs at its zero-TC density (W/L 0.5/20 at 0.25 uA).

Soft-start time spread of 0.98 to 1.8 ms
   The charge current came from a PMOS ratio of mixed geometries. It is one of
   13 identical units into 32 pF, which gives 1.46 to 2.12 ms over the
   corners.

Clamp that never acted
   With its body on VIN, the body effect lifted the FB clamp level above VREF.
   The clamp PMOS has its body on SS.

Disabled current of 39 uA (ff_cold)
   Floating comparator outputs left inverters half on while disabled. The
   soft-start comparator output is held low by OFF and the thermal output
   inverter is starved from IB_TH.

Thermal comparator offset moving with VIN
   A single stage decided at VIN/2. A second stage copies the load with a
   half-tail sink, and the pair and loads were enlarged for about 2 mV (1 C)
   of offset sigma.

Thermal taps from the plan
   The kit's pnp_05v5 (W 3.4 um, 1 uA) reads 0.433 V at 150 C and 0.485 V at
   125 C, higher than the 0.41 V the plan assumed. Taps of 0.397 and 0.450 V
   never trip below 166 C, and the plan's 0.410 and 0.470 V leave only about
   1 C to the 165 C limit at ss. The taps are 0.418 V (trip) and 0.464 V
   (release), set from the simulated V_EB.

Operating point with SS 35 mV below VREF (ss_cold, VIN 3.0 V)
   The operating point that the AC testbenches start from (op with their 6 ms
   fallback, 36 Ohm to 18 kOhm) had the end-of-ramp comparator balanced. SS
   sat 35 mV below VREF with VOUT at 1.746 V at ss_cold, and 58 mV below with
   1.712 V at ss_hot. The dump PMOS took the ramp current to ground once doneb
   fell a threshold below chg, while the tie needs close about 1.1 V above
   VREF, which VIN 3.0 V barely gives, and over that part of the swing SS had
   only picoampere paths. The dump is now a copy of the tie that passes the
   ramp current into VREF, so it never conducts before the tie does and SS is
   pushed up until it sits on VREF (within 0.06 mV, VOUT 1.7989 to 1.7992 V).

Regenerative end-of-ramp comparator (5.518 V at ff_cold)
   A fourth comparator unit switched onto the SS side by close, for
   hysteresis, made the comparator flip within nanoseconds, and close rang
   18 mV above VIN (``startup``). The steering above already leaves no balanced
   state, so the positive feedback was taken out again.

Thermal trip 2.6 C low at tt
   The thermal second stage's PMOS was shrunk to W 2, L 2 um to cut a 1 mV
   kick on o2 at bias start. It then no longer copied the W 8, L 8 um loads,
   the decision moved, and the trip at tt fell from 157.6 to 154.1 C with 19.1 C
   of hysteresis (``thermal``). A half-width copy with a quarter-tail sink let
   o2 glitch high while OFF was releasing and raised the start-up figure to
   5.504 V. The stage is back to its first sizes.

Thermal trip 1.4 C higher at ff with the 4.8 MOhm tap string
   With the thermal taps' string at three times its resistance, the trip at
   ff moved from 152.3 to 153.8 C and the release from 132.4 to 132.6 C
   (``thermal``, sign-off runs of revisions db2c398 and 305647c, extracted
   core), so the hysteresis there rose from 19.9 to 21.2 C. The shift fits
   junction leakage onto the taps' higher impedance, which was not checked.

Device stress at start-up
-------------------------

Nodes pushed past the rails at VIN 5.5 V (6.325 V at ff_hot)
   In the EN-step start-ups the soft-start's charge node swung to -0.8 V and
   the inner node of its NOR gate to VIN + 0.39 V, because both floated while
   their switches were off and gate edges kicked them. The charge current is
   now steered, into SS through a transmission gate or to ground once SS is
   tied to VREF, and the NOR became an inverter, so every node has a driven
   path. That took the figure to 5.702 V.

Weakly held bias and logic nodes kicked past the rails (5.702 V at ff_hot)
   Diode-connected line ends at zero current, the enable and lockout inputs and
   the thermal comparator's inner nodes were kicked by fast internal gate edges
   and by the channel charge that a device draws from its drain as it turns on.
   Every logic stage in the bias block now drives its net through 100 kOhm
   into 10 pF, the EN and lockout inputs have cascodes, the mirror hop stays
   on, the lines and comparator nodes have small MIM capacitors, and OFF
   releases about 50 us after the comparators settle. This added about 140 pF
   of MIM to bias and thermal and took the figure to 5.502 V at ff_cold. The
   last 2 mV came from the driver's DRIVE node and the limiter's TAP node
   dipping below ground and GATE rising above VIN at bias start (see the
   entries below).

Limiter TAP kicked below ground (5.502 V at ff_cold)
   At an EN step the limiter's PBIAS falls about 1 V within 2 us as its bias
   arrives, and the gate edge of the offset source pulled TAP, held only by
   its resistors, 1.8 mV below ground (``startup``). xhold grounds TAP while
   BLANK is high, which covers every bias start.

Driver input 2 mV below ground as the ceiling turned on (5.502 V at ff_cold)
   While off, nothing held the ceiling node SRC. As IB rose, the ceiling's
   forming channel lifted SRC to 0.37 V, and when it conducted it pulled SRC
   back within a microsecond and kicked DRIVE below ground through the stage.
   A native switch on OFF now holds SRC until IB is up.

Pass gate above VIN as the soft-start begins (5.502 V at ff_cold)
   After the off pull-up releases, GATE is held only by the gate diode at zero
   current, and the stage's gate-drain overlap (about 25 fF onto 7.5 pF) lifts
   it 1.5 to 2 mV above VIN as DRIVE rises about 0.45 V. A 10 nA floor in the
   diode cost 7.6 degrees of no-load phase margin at ff_cold, and a 1 MOhm hold
   from GATE to VIN left 5.501 V and 44.96 degrees (``loop_light``, ff_cold).
   Both were taken out. The fourth attempt holds GATE only while BLANK is high
   (see below).

Limiter CAPG above VIN as the blanking ends (extracted core, 5.504 V at ff_hot)
   When BLANK releases the fold comparator's tail, IDLE2 rises from 0 to about
   0.8 V. Its channel track ran beside CAPG's (13 fF), and CAPG, idle at VIN on
   its pull-up and 2.45 pF, was kicked about 4 mV above VIN (``startup``). With
   the limiter's tracks as they are now, CAPG stays below VIN in every
   start-up (extracted core, ff_hot and ff_cold).

Fold diode 10 mV below ground after a VIN ramp (extracted core, 5.510 V at ff_hot)
   While the part is disabled the limiter's four comparator diodes carry no
   current. A 10 us VIN ramp lifts them 0.1 to 0.5 V, and they decay on their
   own subthreshold current at different rates. LIMIT1 and LIMIT2 fell more
   slowly than IDLE2 and pulled it about 10 mV below ground through 33 fF of
   track coupling, about 70 us into the EN-step cases (``startup``). IDLE2 and
   LIMIT2 are now grounded by switches while BLANK is high, that is, for as
   long as the fold's tail is grounded.

LIMIT1 0.9 mV below ground while disabled (extracted core, ff_hot)
   With the fold diodes held, the cap comparator's LIMIT1 was the next diode
   pulled below ground by its neighbours' decay. IDLE1 and LIMIT1 are grounded
   while OFF is high, when the cap loop has nothing to do. OFF falls over tens
   of microseconds, so IDLE1 rises onto its diode without an edge.

Pass gate 0.6 mV above VIN as the off pull-up opened (extracted core, ff_cold)
   With GATE held by the new hold, the remaining kick came from OFFB itself:
   its buffer swung 5.5 V within a microsecond, and the overlap of xoffp lifted
   GATE. The buffer is gone and OFFB is the off logic's slow node (5 MOhm into
   10 pF, about 50 us), so xoffp fades instead of opening on an edge.

OFFB 2 mV above VIN as the blanking ended (extracted core, 5.502 V at ff_cold)
   As a slow node OFFB is held through megohms, and the limiter's TAP, which
   rises 0.69 V within a microsecond when the blanking ends, coupled into it
   through 29 fF of parallel track in the middle row. The off pull-up is now
   drawn at the start of that row, next to the spine, so that OFFB's track is
   a few microns long, and its spine trunk runs beside VIN.

VLOW capacitor cut off from VLOW (layout, LVS)
   Adding cells to the limiter's row moved the VLOW track above the top of
   its capacitor, and the capacitor's m4 stack then met the top plate's bar
   at a corner only, so LVS found the plate on a net of its own. The stack now
   spans from the bar to the track whichever is higher.

Sense equaliser output 3 to 5 mV above VIN (extracted core, 5.503 V at ff_cold)
   At a start S2 runs ahead of VOUT, the equaliser cannot bring D2 down to
   VOUT, and X2 rises to VIN at about 2 V/us. The two boost devices were one
   cell, so the X1 and X2 escapes ran side by side, and X1, still rising,
   lifted X2 past VIN. With the boosts split, X2 still went 5 mV over on the
   bench's own time steps, but only 0.2 mV with a 20 ns step limit, which is
   trapezoidal ringing as it arrives at the rail. Each X node now has a
   ceiling of four NMOS diodes to its sense resistor. At ff_hot it stops X1
   2.6 V above S1. At ff_cold the diodes are stiffer and X1 still ends within
   30 mV of VIN, but it arrives on their current, and no X pair comes within
   0.5 mV of the rating (``startup``, extracted core). At 50 mA the cascode
   needs about 1.37 V, a third of a volt per diode.

Thermal comparator's second stage 1.2 mV below ground (ff_cold)
   o2 floats while disabled, and as the bias arrived the channel of its PMOS
   (W 8, L 8, a copy of the load) formed and drew it below ground. The same
   figure came with trapezoidal and gear integration and with a 20 ns step
   limit. The PMOS is now W 4, L 4, a quarter of the gate with the same W/L.
   At W 2, L 2 the hysteresis fell to 19.14 C at tt (``thermal``), against
   20.07 C before.

Error amplifier's degeneration nodes 2 mV below ground (extracted core, ff_cold)
   With IB_OTA at zero current while disabled, the amplifier's tail node rose
   to about 1.2 V and fell within half a microsecond when the line came up,
   and DEGN dipped. The dip depends on the time step (-2.6 mV, -0.64 mV with
   gear integration, none with a 20 ns step limit), but the edge behind it is
   real. IB_OTA now has an always-on floor of about 25 nA from the housekeeping
   bias, so the tail never floats, and its 2 pF line capacitor is gone.

Thermal trip 3.3 C low with floors on the other lines (ff_cold)
   The same floor on IB_LIM and IB_SS, in place of their capacitors, passed
   ``startup`` but moved the thermal trip from 153.2 to 149.8 C and the
   hysteresis to 17.24 C at ff (``thermal``). The cause was not analysed, and
   both lines keep their capacitors. A floor on IB_TH made HOT dip 0.6 mV
   below ground at ff_cold (``startup``, extracted core), so IB_TH keeps its
   capacitor too.

Driver's source node 0.5 mV below ground as OFF fell (extracted core, ff_hot)
   OFF's track couples about 29 fF onto SRC, and a W 1 native switch holding
   SRC let the falling OFF pull it 0.5 mV down. The switch is W 4. The 20 pF
   capacitor that slowed IB_DRV as OFF released is gone, because the switch
   holds SRC until the ceiling conducts.

Fourth attempt: a driven path for every node (extracted core)
   The first three attempts slowed edges with capacitors. This one gives every
   node a driven path at every instant, and orders each hand-over so that the
   new driver holds a node before the old one lets go:

   * The fold comparator's diodes are grounded while its tail is grounded
     (BLANK), and the cap comparator's while the part is off (OFF).
   * From OFF until BLANK falls, GATE is held at VIN by a 62 nA current source
     through a switch on BLANKB, which near VIN acts as about 0.5 MOhm. The
     error amplifier's output rises into the stage under this hold, and the
     loop holds GATE before it is released, so the no-load margin never sees
     it.
   * OFFB is the off logic's slow node, so the off pull-up fades over about
     50 us.
   * The sense equaliser outputs run into diode ceilings instead of arriving
     at VIN alone.
   * IB_OTA never idles at zero current.

   Capacitors taken out: the OFFB buffer's 3.2 pF, IB_OTA's 2 pF and the
   20 pF on IB_DRV, about 25 pF. The others stay, each with its reason beside
   it. The logic stages' 10 pF and the mirror gates' 20 pF set the pace of the
   enable sequence, the soft-start and timer capacitors set times, and the
   small ones hold nodes that still have no other path at some instant (the
   other idle lines, drv2, db and o2 in the thermal comparator, VLOW, EQG). A
   few (runpull, OFF, hotb) were not tried without.

   On revision ff77ac9 (extracted core) ``startup`` printed 5.500 V at ff_hot
   and ff_cold, with largest pairs of 5.5003 and 5.5004 V, against 5.510 and
   5.503 V before. The checker now prints four decimals (see Testbenches), and
   with the lag network's changes merged the full sign-off run of revision
   eca754e gives 5.5004 V at ff_cold and 5.5002 V at ff_hot (extracted core),
   so the row stays open by a few tenths of a millivolt. The rows the changes could move all hold at every corner:
   ``phase_margin_light`` 47.375 degrees at ff_cold, ``limit_loop_stability``
   48.75 degrees at ff_cold, ``thermal_hysteresis`` 21.47 C at ff, and the
   quiescent current 114.63 uA at tt (113.25 uA in the sign-off run of
   31adfdd). What is left is FOLDG about 0.4 mV above VIN as the
   blanking ends, lifted by LIMIT2 through the fold output's pull-down, and a
   few pairs near 0.3 mV.

Testbenches
-----------

Dropout read from the lag network's settling (583.2 mV at ss_cold, extracted core)
   ``dropout`` swept VIN down at 1.6 V/ms and read where VOUT had fallen 2%.
   Near that point the pass device and the OTA leave little loop gain, and
   the lag network settles slowly, so VOUT trailed the ramp and the reading
   depended on the sweep rate. The earlier entry on a 200 pF lag capacitor
   (640 mV) measured this too. The testbench now holds 5 mV steps of VIN for
   400 us each, from 2.4 V down to 1.95 V, interpolates the 2% point between
   the last step above it and the first below, and prints no figure unless
   every step up to it moved less than 0.5 mV in its last 40 us. It also
   prints the pass current there (``pass_ma``, 49.7 to 50.0 mA). It takes
   about 80 s a corner. The five corners read 333.9 (tt), 384.4 (ss_cold),
   432.9 (ss_hot), 278.0 (ff_cold) and 359.0 mV (ff_hot), revision 25e818d,
   extracted core.

Dropout steps not yet settled (extracted core), open
   The steps are still short of settled. At ss_cold a copy of the testbench
   with every step held ten times longer (4 ms, 100 us edges) reads 389.4 mV
   against 384.4 mV, and VOUT at VIN 2.157 V is 1.7707 V there against
   1.7782 V. A DC sweep of the same deck from VIN 3.0 V down in 2 mV steps,
   started from a 6 ms transient operating point, finds the 2% point at
   406.7 mV with 50.03 mA in the pass device, and the lockout between VIN
   2.150 and 2.160 V. With 400 us steps the lockout comes first and ends the
   run of steps. We take the slow part to be the lag network's own pole (the
   OTA's output resistance on 157 pF), which the low loop gain near the 2%
   point no longer speeds up, but no run has separated it. The DC sweep
   took 9.8 minutes at ss_cold. The same sweep in 10 mV steps takes about
   two minutes a corner but reads 394.3 mV at ss_cold, with VOUT above
   the 2% point at VIN 2.158 V where the 2 mV sweep is below it, so the
   sweep lands on different states near the lockout. Its other corners read
   333.7 (tt), 432.3 (ss_hot), 303.6 (ff_cold) and 359.3 mV (ff_hot),
   against 278.0 mV from the steps at ff_cold. These copies ran outside the
   repository on revision 25e818d. ``signoff/pending`` keeps the item open.

   Two more tries, in copies of the testbench outside the repository on
   revision eca754e, did not settle it either. Steps held 1 ms read 281.0 mV
   at ff_cold, and held 10 ms from 2.10 V they read 302.2 mV, so the drift
   lasts several milliseconds. A testbench that found the point with 1 ms
   steps and then stepped down from 45 mV above it in 10 ms steps read
   295.9 mV there, so the reading still depends on the path VIN took to the
   point. At ss_cold the same testbench read 386.8 mV, with the lockout
   asserting before VOUT was 2% low (1 ms steps 384.4 mV, 10 ms steps
   389.4 mV). The node that moves this slowly has not been found. The
   soft-start's FB clamp, which pulls SS against its weak tie as VOUT falls,
   is one candidate that no run has checked.

Dropout steps refused at the crossings
   At the crossings with VIN 5.5 V the supply fell from 5.5 to 2.4 V within
   1 ms, and VOUT was still recovering when the first 400 us step ended, so
   ``dropout`` refused its figure. Where the lockout asserted, the step in
   which VOUT collapsed counted as unsettled too. The supply now rests 2 ms
   at 2.4 V before the steps, and only steps above the threshold must
   settle. The crossings then read 305.3 to 409.7 mV (``make crossings``,
   extracted core) and the sign-off corners 279.2 to 435.9 mV (revision
   710b22a, extracted core).

Load current sources pulling VOUT below ground
   An ideal current sink on VOUT draws its current from the substrate diodes
   while the regulator is off, and VOUT sat at -1.74 V, so the soft-start never
   began. Every current load is a behavioural source that eases off below
   0.5 V, as a real load does.

Limit-loop probe at the sense gates
   A probe between GATE and the sense gates leaves the path from the pass
   device through VOUT into the sense cascodes and the fold level closed, and
   read a DC loop gain of -180 degrees. The limiter output has its own port
   (LIMIT) on the inner level, and ``limit_loop`` probes there, which breaks
   every path through the limiter.

No hysteresis from a DC temperature sweep
   ngspice solves every point of a DC sweep afresh, so the comparator lands in
   whichever state Newton finds, and above about 167 C it does not converge.
   ``thermal`` holds each temperature in a short transient from a start state
   forced by .ic and bisects, between 120 and 166 C for the trip.

Fold line that collapsed near 1.7 V
   With VOUT forced up at 1.75 V/ms, FB rose faster than the soft-start ramp
   (0.57 V/ms at its slowest), the reference fell behind FB and the driver let
   go, which read as a fold margin of -48 mA. ``foldback`` now raises VOUT over
   4 ms.

Regulation loop that read positive feedback at ss_hot
   At 125 C the soft-start clamp's leakage makes a second path from FB to the
   reference, and a probe that left it closed read a DC loop gain of -180
   degrees. The clamp now reads FB on the error amplifier's side of the probe,
   so ``loop`` sees both paths.

Operating points at light load and at the cold corner
   Newton and both stepping methods fail there, and ngspice's default fallback
   (a 10 us pseudo-transient) stops long before the soft-start is done. The AC
   testbenches set the fallback to a 6 ms start-up (``optran``), so their
   operating point is the settled circuit.

Onset read while VOUT collapsed
   ``limit`` used to read the load current where VOUT had fallen 5%, with the
   load rising at 100 mA/ms. VOUT fell at 4 to 6 V/ms there, so the 1 uF
   supplied 4 to 6 mA of the reading (79.5 to 81.9 mA at ss_hot against 74.3
   to 76.2 mA from a DC bisection of a resistive load). The testbench now
   reads the regulator's own current at the pin, outside the output
   capacitor, with the load rising at 20 mA/ms from 60 mA. It gives 74.3 to
   76.2 mA at ss_hot and 108.0 to 109.3 mA at ff_cold (``limit``, schematic),
   the same as the bisection.

Regulation points read before they settled
   After a step from 50 mA to 0.1 mA only 0.1 mA discharges the 1 uF, and
   VOUT was still falling at 80 to 100 mV/ms at the end of a 100 us window
   (1.8168 V against 1.8014 V settled, ff_hot). After a step up, the lag
   network leaves a tail that still moved 0.4 mV in 40 us at 200 us (tt).
   ``regulation`` now raises the load in 50 us, holds each point 400 us,
   ramps from 50 mA back to 0.1 mA over 200 us and holds that point 600 us.
   A point whose mean moved more than 0.1 mV in the last 40 us of its window
   has not settled, and then the testbench prints no figure.

Mismatch of multiplied devices
   The kit scales a device's mismatch by its own ``mult`` parameter, not by
   ngspice's ``m``. With ``m`` alone the 4 mm pass array drew one unit's
   sigma, as did every other multiplied device. Every kit device with
   ``m=N`` now has ``mult=N`` too. In 30-sample runs at tt (schematic), the
   mismatch rows moved from 1.7576 to 1.7635 V (VOUT, mean less three sigma),
   1.8468 to 1.8335 V (VOUT, mean plus three sigma), 86.0 to 81.8 mA and
   104.8 to 99.0 mA (onset, the new ``limit`` reading).

Fold line read while the fold was blanked (263 mA at tt)
   ``foldback`` held VOUT at 0 V from the start, which is now a start into a
   short, and read the short-circuit current at 0.8 ms, while the fold was
   still blanked. It now holds 0 V until 4.2 ms, past the 4 ms bound of the
   blanking, and sweeps up in 3 ms, still slower than the slowest ramp.

Limit-loop probe at an onset set by the ceiling (ss transistors, low resistors, -40 C, VIN 3.0 V)
   With low resistors I_cap is near 108 mA, and at VIN 3.0 V and -40 C the
   pass device near triode cannot carry more than the driver's ceiling allows
   at about the same current. At the 5% point the limiter is idle, and the
   probe reads a loop gain of 1e-10 there, which the measurement refuses. The
   onset itself stays in range (``limit``, 109.3 to 110.4 mA). See
   ``doc/crossings.rst``.

Limit and foldback testbenches at 60% of the sign-off time
   Both testbenches started the regulator afresh at every VIN level and held
   a 1 us time step throughout, so ``limit`` took 61 s and ``foldback`` 59 s
   of ngspice time at tt, and their mismatch rows run them 30 times at three
   corners. Each now starts once, at the corner supply, and reaches the other
   levels by 20 us supply edges through the 50 mOhm source, with a 10 us
   step. ``limit`` backs the load off to 60 mA after each ramp, and its load
   eases off between 1.6 and 1.45 V, so past the onset VOUT stays in that
   band instead of collapsing into the fold and is regulated again within
   0.8 ms. ``foldback`` pulls VOUT back to 0 V in 0.2 ms after each ramp and
   holds it there for 0.4 ms before the next. The forcing ramp stays at 3 ms
   because FB must not outrun the soft-start. With the load rising at
   100 mA/ms the onset at ss_hot and VIN 5.5 V read 1.1% above a ramp ten
   times slower, so the load rises at 30 mA/ms. The runs now take 8.7 and
   12.1 s at tt. On the circuit of revision c8c6f53 (extracted core), every
   figure is within 0.09% of the earlier testbenches and within 0.22% of
   copies with every ramp and edge ten times slower at tt and ss_hot, and
   within 0.05% of the earlier testbenches in three mismatch samples at
   ff_cold. On the circuit of revision 305647c the same copies at tt and
   ss_hot move the onsets, the short-circuit current and the fold margin by
   at most 0.05% against the sign-off run, and the limit line's fall
   (``limit_flat_to_1v5``) by at most 0.013 of a percentage point. The copies
   were run outside the repository and are not kept.

Stress checker refused the n+ poly resistor
   The checker counted three terminals for every kit resistor, and the kit's
   res_generic_po has two, so ``startup`` printed no stress figure once the
   threshold tap used it. The checker's table now gives res_generic_po two
   terminals, ahead of the other resistors.

Stress figure rounded under the rating
   The stress checker printed three decimals, so the fourth attempt's largest
   pair of 5.5004 V read as 5.500 V and met the row. It now prints four, and
   the row stays open with that figure.

Lockout thresholds that moved with the ramp rate
   On the whole part with VIN ramped at 0.2 V/ms, the lockout released at
   2.433 V and asserted at 2.110 V at ss_cold, against 2.396 and 2.139 V at
   0.02 V/ms. Near its threshold the comparator's NMOS moves its drain on a
   current difference that grows with the ramp, so the decision lags by a
   time that shrinks only with the square root of the rate. DC sweeps of the
   bias block were tried next. At 1 mV steps they jumped to the other branch
   inside the hysteresis (2.216 V rising and 2.389 V falling), at points
   where ngspice fell back on gmin stepping. ``uvlo`` now ramps the bias block alone at
   0.4 V/s. Runs of copies at 4 and 0.04 V/s (outside the repository, sign-off
   corners ss_cold and ff_hot) moved the thresholds by at most 2.1 mV and
   0.9 mV against it. The whole part's falling VOUT is read by
   ``uvlo_fall`` at 0.2 V/ms, where the rate does not matter to the row.

Error and noise model
---------------------

Block sweep of 9.5 minutes (extracted core, tt)
   The first fixture for the sense ratios forced VOUT and the pass gate and
   ran a nested DC sweep, which took about a second a point on the whole
   regulator. ``benches/model/sense.sp`` now ramps the gate in a transient,
   one 1 ms window for each forced VOUT after the soft-start, and takes 14 s.

Error amplifier noise of 10.9 uV/sqrt(Hz) at 10 Hz (tt, 0.1 mA)
   A ``.noise`` run at DRIVE in the closed loop refers the driver's and the
   pass device's noise to the input through the loop gain, so it read three
   times the amplifier's own. ``benches/model/loop_ac.sp`` opens the loop for
   AC with 1 GH from FBD to FB and drives FB through 1 F, so DRIVE sees the
   amplifier alone (3.1 uV/sqrt(Hz) at 10 Hz).

Operating point lost through the 1 GH inductor (tt, 10 mA)
   The transient start that ngspice falls back to cannot settle through the
   inductor, and the 10 mA point came out with the loop dead (loop gain of
   -115 dB at 1 Hz). The closed loop's operating point is now found first
   (``loop_op.sp``) and handed to the opened loop as ``.nodeset`` lines.

Error amplifier fit without a scale
   The amplifier's gain A(s) is unchanged when gm, 1/r_o, 1/R_lag and both
   capacitors scale together, so the first fit wandered to gm of 1e-303 S.
   The fit now takes R_lag from the core's own resistors and fits the other
   four (gm 74 uS, C_lag 141 pF at tt, extracted core).

Datasheet records
-----------------

Load-regulation curve off by 0.7 mV (tt, extracted core)
   A log ramp of the load from 0.1 to 50 mA over 6 ms ended 0.69 to 0.84 mV
   below the settled 50 mA value, and showed a false 0.14 mV step near
   0.15 mA, because the lag network's slow tail takes about 100 us. The VIN
   ramp of the line curve was off by 0.08 to 0.19 mV for the same reason.
   Both records now hold settled points (loads for 500 us, VIN steps for
   400 us) and refuse a curve when a point still moves by more than 20 uV.

Power-limit variant
-------------------

Limit of 81 mA and 307 mW at VIN 5.5 V (tt, first cut)
   The power term's current I_0 came from the limiter's L 4 PMOS reference,
   whose output rose 15% from VIN 3.0 to 5.5 V and cancelled a third of the
   line's slope. I_0 now has its own turnaround and an L 20 mirror.

Start into a 50 mA constant-current load stalled at 0.97 V (ff_hot, VIN 5.5 V)
   At low VOUT the power line allows only about 50 mA, so the start stalled on
   it. ``xpowerblank`` now switches the power term off while the fold is
   blanked, so only the cap acts during a start.

Cap of 106.6 mA against marfold's 110.6 mA (ff_cold, VIN 3.0 V)
   The comparator takes the lower of VTH and POWER softly, within about 30 mV
   of the knee, so the cap near the knee is a little lower than marfold's. It
   stays inside 70 to 120 mA.
