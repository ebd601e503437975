* marfold error amplifier
.subckt ota VIN GND INP INN OUT IB

* bias
xbias IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 units of the bias diode, 20 uA tail
xtail TAIL IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10

* input pair
* native threshold, keeps drain headroom under the cascoded loads to about VIN 2.4 V
xinp DP INP DEGP GND sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn DN INN DEGN GND sky130_fd_pr__nfet_05v0_nvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 17.5 kOhm, sets gm for a mid-band gain near 42 with the 600 kOhm lag resistor
xdegp DEGP TAIL GND sky130_fd_pr__res_high_po_0p35 l=16.5
xdegn DEGN TAIL GND sky130_fd_pr__res_high_po_0p35 l=16.5

* PMOS loads
* The cascode gates sit one resistor drop (about 0.48 V at 10 uA) below the load gates,
* which keeps the loads saturated without a separate bias branch.
xloadp SP GP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascp GP DP SP VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrbiasp GP DP GND sky130_fd_pr__res_high_po_0p35 l=48
xloadn SN GN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascn GN DN SN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrbiasn GN DN GND sky130_fd_pr__res_high_po_0p35 l=48

* B = 2 mirrors
* Keep the PMOS cascodes at L 1 um. The kit's L 2 um bin of this device gives a
* substrate current of about 2% at VSD 1.7 V (ss, hot), which cuts the gain to 40 dB.
xoutp SO GP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
xoutpc OUT DP SO VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=2 m=2
xmirp SM GN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
xmirpc NTOP DN SM VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=2 m=2

* NMOS mirror
* wide for a low saturation voltage, OUT sits near 0.4 V at 0.1 mA and 125 C
xmirn SD NGATE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmircn NGATE NTOP SD GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* about 0.29 V at 20 uA, holds SD and SO2 near 0.21 V
xrbiasm NTOP NGATE GND sky130_fd_pr__res_high_po_0p35 l=14
xoutn SO2 NGATE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xoutnc OUT NTOP SO2 GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* lag network
* 600 kOhm sets the mid-band gain near 42 and 157 pF puts its zero near 1.7 kHz,
* below the no-load crossover (about 6 kHz at ff_cold). A larger capacitor takes
* loop gain from 1 kHz and with it PSR at ff_hot, and a larger resistor needs a
* lower gm, which raises the offset from the loads.
xrlag OUT LAG GND sky130_fd_pr__res_high_po_0p35 l=600
xclag LAG GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=88 m=88
.ends ota
