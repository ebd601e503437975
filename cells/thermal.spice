* marfold thermal shutdown comparator
.subckt thermal VIN GND VTRIP VREL HOT IB_TH

* bias from IB_TH
xnd IB_TH IB_TH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh pcas IB_TH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA x 400 kOhm self-biases the emitter source cascode
xrp pbias pcas GND sky130_fd_pr__res_high_po_0p35 l=400
xpc pbias pcas px VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd px pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* slows the turn-on of the emitter source
xcpb pbias VIN sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* sensor
* The emitter source is cascoded because V_EB moves 3.5 mV (1.7 C) per 10% of current at 150 C.
xpe ex pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpec vbe pcas ex VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 uA, V_EB 0.433 V at 150 C and 0.485 V at 125 C (tt), falling 2.07 mV/K
xq GND GND vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
* The emitter idles near 0.1 V at zero current. 2 pF absorbs the channel charge
* that xpec draws from it when it turns on, which otherwise takes vbe below ground.
xcvbe vbe GND sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* threshold select
* VTRIP while cool, VREL while tripped, so the release sits about 22 C below the trip.
xstr vref hotb VTRIP GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrl vref HOT VREL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, native pair for inputs near 0.4 V
* 1 uA tail
xnt tail IB_TH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair and load areas hold the input offset near 2 mV (1 C) sigma
xma da vbe tail GND sky130_fd_pr__nfet_05v0_nvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb db vref tail GND sky130_fd_pr__nfet_05v0_nvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xla da da VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlb db da VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The pair's channels form as the tail comes up, and the share drawn from db lifted it
* above VIN while the load was still off
xcdb db VIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* second stage
* Its PMOS has the load's W/L and its sink is half the tail, so it switches near where db
* meets da. At the load's W 8, L 8 its channel, forming as the bias arrived, drew o2 1.2 mV
* below ground (ff_cold). W 4, L 4 has a quarter of the gate, but the shorter channel lets
* the decision move with VIN, and the hysteresis at ff and VIN 5.5 V is 0.6 C lower than
* with W 8, L 8. W 2, L 2 cut the hysteresis to 19.1 C at tt.
xp2 o2 db VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 o2 IB_TH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xn2 forms its channel as IB_TH comes up, and the share drawn from o2 lifted it above VIN
xco2 o2 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* output, HOT at VIN level when tripped
xpi1 hotb o2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 hotb o2 hsink GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* to VIN, the rail hotb rests on while cool, not tried without
xchotb hotb VIN sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Starves the inverter to 1 uA. With EN low o2 floats, and this keeps it from drawing crowbar current.
xnis hsink IB_TH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 pF slows HOT, so its edge does not kick the off logic beyond a rail
xpi2 HOT hotb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 HOT hotb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchot HOT GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends thermal
