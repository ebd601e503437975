* marfold reference taps and soft-start
.subckt refdiv VIN GND VREF OFF FB SS VTRIP VREL VTH VTB IB_SS BLANK

* thermal taps
* 4.8 MOhm, 0.25 uA. With the limit string the VREF load stays under 0.9 uA at
* every corner, also while the lowered cap shorts part of that string.
xrs4 VREF upper GND sky130_fd_pr__res_high_po_0p35 l=2400
xrs3 upper VREL GND sky130_fd_pr__res_high_po_0p35 l=543
* VREL 0.464 V, release near 135 C
xrs2 VREL VTRIP GND sky130_fd_pr__res_high_po_0p35 l=183
* VTRIP 0.418 V, trip near 158 C
xrs1 VTRIP GND GND sky130_fd_pr__res_high_po_0p35 l=1674

* limit threshold
* VTH sets the first mirror's cap, I_cap = 500 VTH / R_S. The lower leg is n+ poly,
* whose sheet resistance and width bias move further with the corners and temperature
* than res_high_po's, so VTH rises where R_S does and the onset spread over the corners
* drops from about +/-21% to +/-10%.
* 2.1 MOhm, 0.4 uA
xrt VREF VTH GND sky130_fd_pr__res_high_po_0p35 l=2154
* VTH 0.342 V
xrta VTH VTB sky130_fd_pr__res_generic_po w=0.33 l=3039
* The limiter shorts VTB to ground while the fold is blanked or VOUT is low, which
* lowers VTH to 0.240 V, a 70 mA cap.
xrtb VTB GND sky130_fd_pr__res_generic_po w=0.33 l=1822

* bias from IB_SS
* Every ratio below is a count of identical units, so the ramp rate holds over corners.
* four 0.25 uA units
xnd IB_SS IB_SS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
* 0.5 uA comparator tail
xnt tail IB_SS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
* 0.25 uA into the charge mirror
xnc pchg IB_SS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.25 uA blanking comparator tail
xntt ttail IB_SS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcd pchg pchg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=13 m=13

* ramp source and capacitor
* one unit of thirteen, about 19 nA
xpch chg pchg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The ramp current is steered, never cut off. It goes into SS through a transmission gate
* while ramping or OFF, and into VREF through xdump once SS is tied to VREF, so no current
* crosses the tie. A cut-off chg floats, and the gate edges of xpch kick it below ground.
* With chg on SS, xpcs no longer cascodes xpch, and the ramp rate falls about 2% over the ramp.
xpcs SS close chg VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, it passes only the ramp current
xncs SS doneb chg GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* A copy of the tie, so it takes the ramp current only once the tie conducts. A dump to
* ground that turned on first left SS undriven over part of the comparator's swing at
* VIN 3.0 V, and the operating point could rest there with SS below VREF.
xdump chg close VREF GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 32 pF with 19 nA reaches VREF in 1.65 ms at tt and 1.4 ms at the fast corners
xcss SS GND sky130_fd_pr__cap_mim_m3_1 w=126 l=126

* end-of-ramp comparator
* The SS device is three times wider, so the tie closes 32 to 58 mV below VREF
* and the comparator stays decided once SS sits exactly on VREF.
xms ds SS tail GND sky130_fd_pr__nfet_05v0_nvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmr dr VREF tail GND sky130_fd_pr__nfet_05v0_nvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls ds ds VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlr dr ds VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi1 doneb dr VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 doneb dr GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds dr low while OFF. The comparator has no tail current while disabled,
* and a floating dr would leave the inverter drawing crowbar current.
* Its gate is filtered (about 40 ns). The bare OFF edge left dr 0.1 V below ground.
xroff OFF offslow GND sky130_fd_pr__res_high_po_0p35 l=200
xcoff offslow GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdrl dr offslow GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* close = not doneb
* OFF reaches close through xdrl, which holds dr low while OFF. A NOR with OFF
* left its inner node floating, and OFF edges kicked that node above VIN.
xpn close doneb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn close doneb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tie to VREF
* Kept weak (L 8) so that the FB clamp can pull SS off VREF and open it.
xtie SS close VREF GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* discharge while OFF
xdis SS OFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp above FB
* Body on SS. With the body on VIN the body effect lifts the clamp level above VREF
* at VIN 5 V, and the clamp never acts.
* wide and short for the lowest VSG at the ramp current
xclp GND FB SS SS sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* fold blanking timer
* BLANK holds the limiter's second mirror off from OFF until the ramp is done, or until this
* timer runs out when the FB clamp holds the ramp (a start into a short). The timer is the
* ramp's own unit current into 1.5 times its capacitor, so it always outlasts a free ramp.
* one ramp unit, about 19 nA
xpt tmr pchg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three units of half the soft-start capacitor, 48 pF
xct tmr GND sky130_fd_pr__cap_mim_m3_1 w=89 l=89 mult=3 m=3
* discharge while OFF
xtdis tmr OFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The end of the ramp charges the timer to VIN and only OFF clears it, so a clamp that later
* reopens the tie cannot blank the fold again. 0.25 uA (13 ramp units) takes the timer past
* VREF in about 70 us. A plain switch to VIN moved ttail so fast that it lifted tv above VIN.
xtdsrc tset pchg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=13 m=13
xtdone tmr doneb tset VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer comparator against VREF
* pair and loads as on the reference side of the end-of-ramp comparator
xmt tt tmr ttail GND sky130_fd_pr__nfet_05v0_nvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv tv VREF ttail GND sky130_fd_pr__nfet_05v0_nvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlt tt tt VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlv tv tt VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds tv low while OFF, as xdrl holds dr
xtvl tv offslow GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLANK = not tv
xpi2 BLANK tv VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 BLANK tv GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends refdiv
