* psr: rejection of VIN ripple from 10 Hz to 10 MHz with a 10 mA load
.include ../../cells/marfold.spice
.include ../../benches/pins.inc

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
* Newton alone does not always find the operating point, so the fallback is a
* 6 ms start-up, long enough for the soft-start.
optran 1 1 1 10u 6m 0
set wr_singlescale
set wr_vecnames
ac dec 20 10 10meg
let rejection = -db(v(vout)/v(vin))
wrdata psr.txt rejection
meas ac psr_db find rejection at=1k
.endc
.end
