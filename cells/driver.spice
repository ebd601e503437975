* marfold gate driver
.subckt driver VIN GND IN GATE IB OFF OFFB

* ceiling
xbias IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 300 units of the bias diode, 0.6 mA, in triode below the ceiling
xceil SRC IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=300 m=300
* 100 kOhm holds SRC while the ceiling turns on. The ceiling's channel draws part of
* its charge from SRC as IB rises, and with the stage off SRC floated up to 0.37 V.
* The ceiling then snapped it back and the stage's gate capacitance kicked IN below ground.
xrsource SRC GND GND sky130_fd_pr__res_high_po_0p35 l=100

* common-source stage
* W/L 24, the density of the OTA's NMOS mirror at about 2.5 mA load,
* and strong enough to sink 0.36 mA from a 1.6 V gate in dropout (ss, hot)
xcs GATE IN SRC GND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* gate diode
* 5 units of the pass, K = 200 by geometry. At light load and high VIN the
* diode's low VDS makes the real ratio up to about 2200 (DIBL), so the gate pole
* falls to about 45 kHz at 0.1 mA. The OTA's lag network is placed for that case.
xdiode GATE GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5

* off
xoffn IB OFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffp GATE OFFB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends driver
