* noload: VOUT with no external load after 30 ms, VIN at the corner supply and at 5.5 V
.include ../cells/marfold.spice
.include pins.inc

.param supply_v={vdd}
vsupply supply 0 {supply_v}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1

.control
tran 10u 30m
meas tran vout_v avg v(vout) from=29m to=30m
* a failed second run must not measure the first one's waveform
destroy all
alterparam supply_v = 5.5
reset
tran 10u 30m
meas tran vout_v avg v(vout) from=29m to=30m
.endc
.end
