* marfold feedback divider
.subckt divider VOUT GND FB

* three equal 18 kOhm units, one above FB and two below, so end resistance cancels in the ratio
* Their 33 uA is the minimum load. With 5 uA the crossover at no load fell into the error
* amplifier's lag network (9 degrees at ff_cold), and at ff_hot the driver's leakage times
* the pass-to-diode ratio outgrew the divider current, so VOUT crept up.
xupper VOUT FB GND sky130_fd_pr__res_high_po_1p41 l=78
xlower1 FB MID GND sky130_fd_pr__res_high_po_1p41 l=78
xlower2 MID GND GND sky130_fd_pr__res_high_po_1p41 l=78

* feed-forward
* 9.6 pF, zero near 0.9 MHz, adds about 8 degrees at 50 mA with 20 mOhm ESR
xff VOUT FB sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=12 m=12
.ends divider
