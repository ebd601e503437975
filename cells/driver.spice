* marfold gate driver
.subckt driver VIN GND IN GATE IB OFF OFFB

* ceiling
xbias IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 300 times the bias diode's width, 0.6 mA, in triode below the ceiling. Thirty wide
* units rather than 300 copies of the diode, because every drawn unit is a device of its
* own in the extracted netlist. The ceiling is a bound, so the width ratio is close enough.
xceil SRC IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=30 m=30

* common-source stage
* W/L 24, the density of the OTA's NMOS mirror at about 2.5 mA load,
* and strong enough to sink 0.36 mA from a 1.6 V gate in dropout (ss, hot).
* L 1 um rather than 2 um quarters the gate area on DRIVE, which with the lag
* resistor sets the OTA's output pole below the crossover at 50 mA.
xcs GATE IN SRC GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* gate diode
* 5 units of the pass, K = 200 by geometry. At light load and high VIN the
* diode's low VDS makes the real ratio up to about 2200 (DIBL), so the gate pole
* falls to about 45 kHz at 0.1 mA. The OTA's lag network is placed for that case.
xdiode GATE GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5

* off
* Holds SRC at ground while off. Native, so it still conducts while IB comes up as OFF
* falls. Without it SRC floated: the ceiling's channel drew part of its charge from SRC
* as it formed (0.37 V at ff_cold), and the OTA's bias start pulsed IN through the stage
* at ff_hot. The fall of SRC that followed kicked IN or SRC below ground.
* W 4, because OFF's track couples about 29 fF onto SRC, and with W 1 the falling OFF
* still pulled SRC 0.5 mV below ground through the switch (extracted core, ff_hot).
xoffsource SRC OFF GND GND sky130_fd_pr__nfet_05v0_nvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffn IB OFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffp GATE OFFB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends driver
