* sense: current sense mirrors with drain-following cascodes
.subckt sense VIN GND SGATE VOUT S1 S2 IB OFF

* cascode bias
* The follower and both cascodes sit in wells of their own, tied to their sources. With the wells
* on VIN their VSG rises to about 1.9 V and CASC would have to go below ground.
* long diode for the 1 uA bias
xbias IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three units, 3 uA
xsink CASC IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
* 3 uA in 3 um, the cascodes' 1 uA/um at the 92 mA onset
xfollow CASC CASC VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Holds CASC at ground while OFF. With the sink and the follower both off, D1 and D2
* discharging through the cascodes at a fast VIN ramp pulled the floating CASC 0.18 V below
* ground (extracted core, ff_hot).
xhold CASC OFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first mirror
* 2 of the pass's 1000 units, N = 500
xsense1a D1 SGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense1b D1 SGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 12 x 15 um carries 184 uA at 1 uA/um, so D1 sits at VOUT at the onset
xcascode1 S1 CASC D1 D1 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=12 m=12

* second mirror
* 2 of the pass's 1000 units, N = 500
xsense2a D2 SGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense2b D2 SGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as the first cascode
xcascode2 S2 CASC D2 D2 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=12 m=12

.ends sense
