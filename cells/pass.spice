* marfold pass device
.subckt pass VIN GATE VOUT

* 1000 units of W 4 um, L 0.5 um (W 4 mm), sized for 600 mV dropout at 50 mA
xpass VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1000 m=1000
.ends pass
