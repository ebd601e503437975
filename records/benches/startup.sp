* startup: EN steps to VIN into 36 Ohm and 1 uF, VOUT and VIN current against time
.include ../../cells/marfold.spice
.include ../../benches/pins.inc

vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u {vdd})
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1
rload vout 0 36

.save v(vout) v(en) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
tran 1u 4m
let supply_current = -i(vsupply)
wrdata startup.txt v(vout) v(en) supply_current

meas tran vout_v avg v(vout) from=3.6m to=4m
meas tran vout_peak_v max v(vout) from=0 to=4m
meas tran reached when v(vout)=1.746 rise=1
meas tran iin_peak max supply_current from=0 to=4m
let rise_ms = (reached - 20u)*1000
let iin_peak_ma = iin_peak*1000
print rise_ms iin_peak_ma
.endc
.end
