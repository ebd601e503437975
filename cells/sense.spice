* sense: current sense mirrors with drain-equalising cascodes
.subckt sense VIN GND SGATE VOUT S1 S2 PBIAS

* equaliser reference
* Each sense drain is held at VOUT by a common-gate stage that compares it with this
* diode on VOUT and drives an NMOS cascode below it. An NMOS can pull the drain down to
* within a few tens of millivolts of the sense resistor, so the drain follows VOUT down
* to a short, where a PMOS cascode stopped a threshold above ground.
* one 0.25 uA limiter bias unit, the same as each equaliser load
xeqbias EQG PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2, L 1 is in weak inversion at 0.25 uA, so 10% of current mismatch moves D1 by
* only a few millivolts against VOUT
xeqref EQG EQG VOUT GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 pF to VOUT. EQG then follows a short at once, and the bias start's edge on PBIAS,
* which left it 19 mV below ground with VOUT at 0 V, is divided down.
xceq EQG VOUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* first mirror
* 2 of the pass's 1000 units, N = 500
xsense1a D1 SGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense1b D1 SGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xeqref, so D1 settles where both carry the same 0.25 uA
xeq1 X1 EQG D1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeqload1 X1 PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 8, so at the cap its gate sits above VOUT and xeq1 keeps its headroom.
* With its gate near VIN at a short it drops under 0.1 V at the cap current.
xcascode1 D1 X1 S1 GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* A small copy of the pass current into X1. At a short the GATE kick lifts the current
* tenfold and D1 to near VIN, and X1 would otherwise follow on 0.25 uA, about a microsecond.
* About 0.8 uA at 50 mA, which moves D1 only tens of millivolts below VOUT.
xboost1 X1 SGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* X1 ceiling
* At a start S1 runs ahead of VOUT, the equaliser cannot bring D1 down to VOUT, and X1 rose
* to VIN at about 2 V/us and was lifted past it on arrival (extracted core, ff_cold). Four
* diodes to S1 stop it 2.6 V above S1 at ff_hot. At ff_cold they are stiffer and X1 still
* ends within 30 mV of VIN, but it arrives on their current and no longer passes it. At
* 50 mA the cascode needs about 1.37 V, a third of a volt per diode.
xceil1a X1 X1 C1A GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xceil1b C1A C1A C1B GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xceil1c C1B C1B C1C GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xceil1d C1C C1C S1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second mirror
* same as the first
xsense2a D2 SGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense2b D2 SGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeq2 X2 EQG D2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeqload2 X2 PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode2 D2 X2 S2 GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xboost2 X2 SGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xceil2a X2 X2 C2A GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xceil2b C2A C2A C2B GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xceil2c C2B C2B C2C GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xceil2d C2C C2C S2 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sense
