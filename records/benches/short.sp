* short: hard output short while running into 36 Ohm, then release, at VIN 5.5 V
.include ../../cells/marfold.spice
.include ../../benches/pins.inc

vsupply supply 0 5.5
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

* output current read at the pin, ahead of the capacitor and the short
xdut vin 0 pin vref ibias en marfold
vammeter pin vout 0
cout vout out_esr 1u
resr out_esr 0 0.1
rload vout 0 36

* 10 mOhm short from 3.0 to 4.0 ms, 1 us edges
vshort short_drive 0 pwl(0 0 3m 0 3.001m 1 4m 1 4.001m 0)
sshort vout 0 short_drive 0 hard
.model hard sw vt=0.5 vh=0.1 ron=0.01 roff=1g

.save v(vout) i(vammeter)

.control
set wr_singlescale
set wr_vecnames
tran 1u 7m
let output_current = i(vammeter)
wrdata short.txt v(vout) output_current

meas tran vout_restart_v avg v(vout) from=6.6m to=7m
meas tran shorted avg output_current from=3.6m to=4m
meas tran surge max output_current from=3m to=4m
let short_ma = shorted*1000
let surge_ma = surge*1000
print short_ma surge_ma
.endc
.end
