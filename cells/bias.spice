* marfold bias, enable, undervoltage lockout and off signal
.subckt bias VIN GND IBIAS EN HOT OFF OFFB IB_OTA IB_DRV IB_LIM IB_SNS IB_SS IB_TH

* IBIAS input, self-biased cascode
* The pin must always sink its 2 uA, so this branch is never switched off.
* 2 uA x 200 kOhm puts the cascode gates 0.4 V above the mirror gates
xrn IBIAS nbot GND sky130_fd_pr__res_high_po_0p35 l=200
* same L as the hop cascode, so both mirror units see the same VDS
xnbc nbot IBIAS nbx GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* two 1 uA units, long L against VDS error
xnb nbx nbot GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* housekeeping bias
* 0.5 uA, always on, for the enable and lockout pull-ups
xnh ph nbot GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph ph ph VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable comparator
* EN trips where its NMOS sinks the pull-up current (0.88 V rising at tt).
* Half of the pull-up is dropped once enabled, which gives 40 to 75 mV of hysteresis.
* 0.25 uA pull-up
xpe1 enx ph VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.25 uA extra pull-up while disabled
xpe2 enh ph VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpes enx enon enh VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L centres the threshold in 0.6 to 1.1 V over corners
xne enx EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L 2 limits crowbar current while EN sits near its threshold
xpi1 enon enx VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 enon enx GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi2 enoff enon VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 enoff enon GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* undervoltage lockout
* The divider is cut while disabled, so its tap reads 0 V and the lockout is asserted.
xpus utop enoff VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4.5 MOhm, 1.1 uA at 5 V
xru1 utop utap GND sky130_fd_pr__res_high_po_0p35 l=1700
xru2 utap umid GND sky130_fd_pr__res_high_po_0p35 l=2200
* shorted while under voltage, sets about 0.23 V of hysteresis
xru3 umid GND GND sky130_fd_pr__res_high_po_0p35 l=650
xnus umid uv GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.25 uA pull-up
xpu uvx ph VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The NMOS VGS is the lockout reference. At 0.25 uA this W/L sits near its zero-TC point
* (about 1.3 V), so the threshold moves with process only, not with temperature.
xnu uvx utap GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi3 vinok uvx VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 vinok uvx GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi4 uv vinok VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni4 uv vinok GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off logic, run = nor(enoff, uv, HOT)
xpr1 run1 enoff VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr2 run2 uv run1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr3 run HOT run2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1 run enoff GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr2 run uv GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr3 run HOT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OFF and OFFB buffers
xpo1 OFF run VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno1 OFF run GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo2 OFFB OFF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno2 OFFB OFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror hop, enabled by EN
* The enable switches sit on the gate to keep any drop out of the mirror.
xngp ngate enon nbot GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgp ngate enoff nbot VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngd ngate enoff GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one reference unit, 1 uA
xnm nmx ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmc pcas IBIAS nmx GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference, self-biased cascode
* 1 uA x 300 kOhm puts the cascode gates 0.3 V below the mirror gates, which keeps the lines within 5% down to VIN 2.0 V
xrp pbias pcas GND sky130_fd_pr__res_high_po_0p35 l=300
* Every PMOS cascode is L 8. At L 2 and -40 C, impact ionization at 4 V adds up to 20% to the line currents.
xpmc pbias pcas pmx VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 uA unit, wide for a low VSG at VIN 2.0 V
xpm pmx pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds every line off while disabled
xpmo pbias enon VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IB_OTA, 2 uA
xpota ota1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xcota IB_OTA pcas ota1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

* IB_DRV, 2 uA, off while OFF
xpdrv drv1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xcdrv drv2 pcas drv1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xsdrv IB_DRV OFF drv2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IB_LIM, 1 uA
xplim lim1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclim IB_LIM pcas lim1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB_SNS, 1 uA
xpsns sns1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsns IB_SNS pcas sns1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB_SS, 1 uA
xpss ss1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcss IB_SS pcas ss1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB_TH, 1 uA
* Follows EN alone, so a thermal trip never removes the sensor's bias.
xpth th1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcth IB_TH pcas th1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias
