* foldback_curve: output current against forced VOUT at VIN 5.5 V, written for the model's comparison
.include ../../cells/marfold.spice
.include ../../benches/pins.inc

.param supply_level=5.5
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 pin vref ibias en marfold
vammeter pin vout 0
cout vout out_esr 1u
resr out_esr 0 0.1

* 0 V until the fold blanking has ended, then up to 1.746 V in 3 ms, as in the foldback bench
vforce force 0 pwl(0 0 4.2m 0 7.2m 1.746)
rforce force vout 0.1

.control
* VIN is fixed at 5.5 V here, so {vdd} does not apply
tran 1u 7.2m
let current_ma = i(vammeter)*1000
let over_load_line = current_ma - v(vout)/36*1000
meas tran fold_margin_ma min over_load_line from=4.1m to=7.2m
linearize v(vout) current_ma
wrdata foldback_curve.txt v(vout) current_ma
.endc
.end
