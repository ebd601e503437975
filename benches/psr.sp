* psr: rejection of VIN ripple at 1 kHz with a 10 mA load, VIN at the corner supply
.include ../cells/marfold.spice
.include pins.inc

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 0.05
venable enable_drive 0 3.0
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1
* 10 mA; below 0.5 V the load eases off so that VOUT stays above ground
bload vout 0 i = 10m * min(1, max(v(vout), 0)/0.5)

.control
* Newton alone does not find the operating point at light load and the cold
* corner, so the fallback is a 6 ms start-up, long enough for the soft-start.
optran 1 1 1 10u 6m 0
ac dec 20 10 10meg
let rejection = -db(v(vout)/v(vin))
meas ac psr_db find rejection at=1k
.endc
.end
