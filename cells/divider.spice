* marfold feedback divider
.subckt divider VOUT GND FB

* three equal 120 kOhm units, one above FB and two below, so end resistance cancels in the ratio
xupper VOUT FB GND sky130_fd_pr__res_high_po_0p35 l=120
xlower1 FB MID GND sky130_fd_pr__res_high_po_0p35 l=120
xlower2 MID GND GND sky130_fd_pr__res_high_po_0p35 l=120

* feed-forward
* 0.8 pF, zero near 1.6 MHz, adds about 6 degrees at 50 mA with 20 mOhm ESR
xff VOUT FB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends divider
