* dropout: VIN swept down at 50 mA until VOUT is 2% low
.include ../cells/marfold.spice
.include pins.inc

* corner VIN while starting, then down to 1.8 V at 1.6 V/ms
vsupply supply 0 pwl(0 {vdd} 2.6m {vdd} {2.6m + (vdd - 1.8)/1.6k} 1.8)
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1

* 50 mA once started; below 0.5 V the load eases off so that VOUT stays above ground
bload vout 0 i = 50m * min(1, max(time - 2.2m, 0)/0.1m) * min(1, max(v(vout), 0)/0.5)

.tran 1u {2.7m + (vdd - 1.8)/1.6k}

.control
run
meas tran regulated avg v(vout) from=2.5m to=2.6m
let threshold = 0.98*regulated
meas tran falls when v(vout)=$&threshold fall=1 td=2.6m
meas tran vin_there find v(vin) at=$&falls
meas tran vout_there find v(vout) at=$&falls
let dropout_mv = (vin_there - vout_there)*1000
print dropout_mv
.endc
.end
