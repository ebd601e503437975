* marfold feedback divider
.subckt divider VOUT GND FB

* three equal 20 kOhm units, one above FB and two below, so end resistance cancels in the ratio
* The 30 uA they draw is the regulator's minimum load. With less, the pass device
* and the gate diode run so far into weak inversion that the crossover falls into
* the error amplifier's lag network (9 degrees at ff_cold), and at ff_hot the
* driver's leakage, multiplied by the pass-to-diode ratio, outgrows the divider
* current and VOUT creeps up. Wide units keep the ratio's mismatch below that of
* the former 120 kOhm units.
xupper VOUT FB GND sky130_fd_pr__res_high_po_1p41 l=86
xlower1 FB MID GND sky130_fd_pr__res_high_po_1p41 l=86
xlower2 MID GND GND sky130_fd_pr__res_high_po_1p41 l=86

* feed-forward
* 4.8 pF, zero near 1.6 MHz, adds about 6 degrees at 50 mA with 20 mOhm ESR
xff VOUT FB sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=6 m=6
.ends divider
