* function: EN rises into 36 Ohm and 1 uF at the corner supply
.include ../cells/marfold.spice
.include pins.inc

vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u {vdd})
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1
rload vout 0 36

.tran 1u 4m
.meas tran vout_v avg v(vout) from=3.6m to=4m
.end
