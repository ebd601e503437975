* limiter: two-mirror foldback current limit
.subckt limiter VIN GND VOUT S1 S2 GATE IB VTH VTB BLANK PBIAS OFF

* bias
* long diode for the 1 uA bias
xbias IB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA into the PMOS reference
xturnaround PBIAS IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four units of 0.25 uA
xpref PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
* 1 uA tails
xtail1 TAIL1 PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xtail2 TAIL2 PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
* half a tail, so each comparator balances exactly at its threshold
xpullup1 CAPG PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xpullup2 FOLDG PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
* one unit, 0.25 uA into the level tap, sets I_sc
xoffset TAP PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold switches
* VTH comes from a tap of VREF in refdiv. Shorting VTB lowers it to 70%, a 70 mA cap
* during the soft-start and at a short.
* 4 um: 1 kOhm or less against the 320 kOhm it shorts
xthblank VTB BLANK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same size, switched by VLOW
xthlow VTB VLOW GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VOUT low
* VLOW rises once VOUT is below about one NMOS threshold, 0.5 to 0.95 V over the corners,
* where the fold line is under 60 mA.
* four units, 1 uA, so VLOW passes the switches' threshold within half a microsecond of a short
xlowpull VLOW PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
* small, it only has to sink the pull-up's 1 uA once VOUT is above its threshold
xlowsense VLOW VOUT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Two diodes stop VLOW near 1.8 V. Rising to VIN in a microsecond at a start, its edge
* kicked the sense equaliser's nodes below ground.
xlowclamp1 VLOW VLOW LOWMID GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlowclamp2 LOWMID LOWMID GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.1 pF takes the pull-up's gate edge as the bias starts, which left VLOW 5 mV below ground
xclow VLOW GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* sense resistors
* R_S, 1.75 kOhm, twenty 35 kOhm units
xrsense1 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense2 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense3 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense4 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense5 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense6 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense7 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense8 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense9 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense10 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense11 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense12 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense13 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense14 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense15 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense16 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense17 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense18 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense19 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrsense20 S1 GND GND sky130_fd_pr__res_high_po_0p69 l=73
* R_F = 2 R_S, ten units
xrfold1 S2 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrfold2 S2 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrfold3 S2 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrfold4 S2 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrfold5 S2 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrfold6 S2 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrfold7 S2 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrfold8 S2 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrfold9 S2 GND GND sky130_fd_pr__res_high_po_0p69 l=73
xrfold10 S2 GND GND sky130_fd_pr__res_high_po_0p69 l=73

* fold level
* slope 0.5, so the fold line is about 40% above the cap at VOUT 1.71 V and the
* knee sits near VOUT 1.2 V, well below the onset
xrtop VOUT LEVEL GND sky130_fd_pr__res_high_po_0p35 l=760
xrbottom LEVEL TAP GND sky130_fd_pr__res_high_po_0p35 l=258.4
* 500 kOhm, about 62 mV of offset at LEVEL, I_sc near 10 mA
xrtap TAP GND GND sky130_fd_pr__res_high_po_0p35 l=501.6

* cap comparator
* pair wells tied to the tails
* W 8 L 2 pairs and mirrors for matching
xcapsense IDLE1 S1 TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcapref LIMIT1 VTH TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xidle1 IDLE1 IDLE1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlimit1 LIMIT1 LIMIT1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpulldown1 CAPG LIMIT1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Both diodes rest at zero current while the part is disabled, and after a VIN ramp
* LIMIT1 was coupled 0.9 mV below ground as they decayed (extracted core, ff_hot).
* They are grounded while OFF, when the cap loop has nothing to do. OFF falls over
* about 50 us, so IDLE1 rises onto its diode without an edge.
* minimum size, sinks the 1 uA tail
xidle1hold IDLE1 OFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit1hold LIMIT1 OFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold blanking
* BLANK is high from OFF until the soft-start is done or its timer runs out. xblank grounds
* the fold comparator's tail, so only the cap limits during a start. xhold keeps TAP on a
* driven path while the bias starts, because the offset source's gate edge kicked it about
* 2 mV below ground through the resistors alone.
* minimum size, sinks the 1 uA tail
xblank TAIL2 BLANK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, sinks the 0.25 uA offset
xhold TAP BLANK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The fold comparator's diodes carry no current while the tail is grounded, and the
* neighbouring diodes' decay after a VIN ramp coupled IDLE2 about 10 mV below ground
* (extracted core, ff_hot). Both are grounded while BLANK is high.
* minimum size, as xhold
xidlehold IDLE2 BLANK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimithold LIMIT2 BLANK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold comparator
* same sizes as the cap comparator
xfoldsense IDLE2 S2 TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfoldref LIMIT2 LEVEL TAIL2 TAIL2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xidle2 IDLE2 IDLE2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlimit2 LIMIT2 LIMIT2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpulldown2 FOLDG LIMIT2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* outputs
* Each comparator integrates on its own node and drives its own output device. On one shared node
* the two soft comparators add near the corner of the fold line and pull the onset down by 6%.
* 2.45 pF, dominant pole of the cap loop
xcompcap VIN CAPG sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* CAPG ceiling
* Idle, CAPG would rise to VIN, and the comparator would then need about 5 us to bring it
* back to the output device's threshold. This clamp holds it about one output VSG below VIN,
* the replica of xrepvin's 50 nA, so the output device idles near 0.1 uA and acts at once.
xrepsink REPB IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrepvin REPA REPA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xrepclamp REPB REPB REPA REPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xrepclamp, it takes the pull-up's 0.5 uA once CAPG reaches REPA
xclamp GND REPB CAPG CAPG sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
* fast path
* A short while running lifts S1 far past VTH within a microsecond, and this device then
* discharges CAPG with milliamps instead of the comparator's 0.5 uA. It is switched on by
* VLOW like the fold's, because at the cap (S1 0.35 V) it leaked 31 nA into CAPG at 125 C
* and shifted the cap comparator's trip.
* W 4, L 0.5 passes the milliampere of xfast at VLOW's 1.8 V with little drop
xfaston CAPG VLOW FASTC GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 16 sinks about a milliampere with S1 near 1 V, so CAPG's 2.45 pF moves in nanoseconds
xfast FASTC S1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ten pass units source 0.6 mA at VSG 1.5 V and leak under 1 nA at 125 C
xoutcap GATE CAPG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10
* 5 pF, dominant pole of the fold loop. At 2.45 pF the fold loop kept 44.6 degrees at a
* short (ff_cold), with its crossover at 3.3 MHz among the sense equalisers' poles.
xcompfold VIN FOLDG sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* fast path of the fold
* With VOUT low the fold holds S2 at LEVEL, under 0.3 V, so this device is off unless
* a short has just lifted S2 past its threshold. The switch sits on top, so the node
* between them rests at ground and not below it while the switch is off.
* sizes as on CAPG
xfast2on FOLDG VLOW FASTS GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfast2 FASTS S2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* same as the cap output
xoutfold GATE FOLDG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10

* gate hold during the start
* From OFF until BLANK falls, GATE is held at VIN by a current source through a switch,
* so the pass gate keeps a driven path after the off pull-up releases and while the
* error amplifier's output rises into the stage. Near VIN the source acts as about
* 0.5 MOhm and DRIVE's edge no longer lifts GATE above VIN. It is released once the
* loop holds GATE, so the no-load phase margin does not see it.
* a quarter unit, 62 nA, so its release moves the pass current by under 0.15 mA
xgatehold HOLDS PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 1 against leakage into GATE once open
xgateswitch GATE BLANKB HOLDS VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblankinvp BLANKB BLANK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblankinvn BLANKB BLANK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends limiter
