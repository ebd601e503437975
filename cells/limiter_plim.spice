* limiter_plim: two-mirror foldback limiter whose cap falls with dropout
.subckt limiter_plim VIN GND VOUT S1 S2 VTH GATE IB BLANK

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

* sense resistors
* R_S 3.26 kOhm, I_cap = 500 x 0.6 V / R_S = 92 mA
xrsense S1 GND GND sky130_fd_pr__res_high_po_1p41 l=12.95
* R_F, two R_S segments in series as drawn, so the fold tracks the cap end resistance included
xrfold1 S2 FMID GND sky130_fd_pr__res_high_po_1p41 l=12.95
xrfold2 FMID GND GND sky130_fd_pr__res_high_po_1p41 l=12.95

* fold level
* 529 kOhm over 1.18 MOhm, slope 0.69, about 1 uA from VOUT
xrtop VOUT LEVEL GND sky130_fd_pr__res_high_po_0p35 l=530.7
xrbottom LEVEL TAP GND sky130_fd_pr__res_high_po_0p35 l=651.3
* 529 kOhm, 41 mV of offset at LEVEL
xrtap TAP GND GND sky130_fd_pr__res_high_po_0p35 l=530.7
* The offset is set for 9 mA at a short with VIN 5.5 V, not from the resistors alone. The sense
* drains cannot follow VOUT below about 1 V, so at a short the pass sees 1 V more VSD than the sense
* devices. Impact ionization and DIBL then raise its current against theirs about 3 times at VIN 5.5 V
* and 1.4 times at 3.0 V, where I_sc is 4.5 mA.

* power term
* The cap comparator compares S1 with the lower of VTH and POWER, and POWER falls as
* VIN - VOUT rises: POWER = R_P (I_0 - I_D / 4) with I_D = (VIN - VOUT - VSG) / R_D.
* The ceiling is 250 mW. That is about the least that still gives 50 mA at VIN 5.5 V
* (3.8 V across the pass at the limit, 190 mW) at every corner, with about 20% to spare
* at the weakest one (ff_hot) for mismatch.
* I_0, 1 uA, has a turnaround and an L 20 mirror of its own. Taken from PBIAS (L 4) it
* rose 15% from VIN 3.0 to 5.5 V and cancelled a third of the line's slope.
xpowerturn POWERG IB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpowerdiode POWERG POWERG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpowerbias POWER POWERG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_P 750 kOhm, the material of R_S, so the line starts near 117 mA at every corner
xrpower POWER GND GND sky130_fd_pr__res_high_po_0p35 l=753
* R_D 1.43 MOhm, a slope of 20 mA/V, about 1.5 uA at VIN 5 V. The slope is kept below the
* 36 Ohm load line's 27.8 mA/V at every corner, so the line stays above the load line at
* every VOUT while the output restarts at VIN 5.5 V.
xrdrop VIN DROPS GND sky130_fd_pr__res_high_po_0p35 l=1431
* Its source sits one VSG above VOUT, the knee of the line. The well is on the source,
* so the knee does not move with VIN.
xdrop DROPD VOUT DROPS DROPS sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four to one, I_D / 4 out of POWER
xdropdiode DROPD DROPD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xdropsink POWER DROPD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The power term is blanked with the fold, so only the cap acts during a start. A start
* into a load that draws 50 mA at any VOUT otherwise stalled near 1 V at VIN 5.5 V (ff_hot).
* minimum size, sinks I_D, at most 3 uA
xpowerblank DROPD BLANK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cap comparator
* pair wells tied to the tails
* W 8 L 2 pairs and mirrors for matching
xcapsense IDLE1 S1 TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcapref LIMIT1 VTH TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* beside xcapref, so the lower of VTH and POWER takes the tail
xcappower LIMIT1 POWER TAIL1 TAIL1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xidle1 IDLE1 IDLE1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlimit1 LIMIT1 LIMIT1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpulldown1 CAPG LIMIT1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold blanking
* BLANK is high from OFF until the soft-start is done or its timer runs out. xblank grounds
* the fold comparator's tail, so only the cap limits during a start. xhold keeps TAP on a
* driven path while the bias starts, because the offset source's gate edge kicked it about
* 2 mV below ground through the resistors alone.
* minimum size, sinks the 1 uA tail
xblank TAIL2 BLANK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, sinks the 0.25 uA offset
xhold TAP BLANK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* ten pass units source 0.6 mA at VSG 1.5 V and leak under 1 nA at 125 C
xoutcap GATE CAPG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10
* 2.45 pF, dominant pole of the fold loop
xcompfold VIN FOLDG sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* same as the cap output
xoutfold GATE FOLDG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10

.ends limiter_plim
