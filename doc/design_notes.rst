Design notes
============

Each entry is a failure met while designing marfold, with what caused it and
what was changed. Every figure comes from a schematic run. Those under
"Device stress at start-up" and "Testbenches" come from the sign-off
testbenches in ``benches/``, the others from block testbenches that were run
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
   last 2 mV come from the driver's DRIVE node and the limiter's TAP node
   dipping below ground and GATE rising above VIN at bias start, and are still
   open.

Testbenches
-----------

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
