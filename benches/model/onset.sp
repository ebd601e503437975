* model: the transistors' current-limit onset at one VIN, as the limit bench reads it
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/marfold.spice
.include @ROOT@/benches/pins.inc

vsupply supply 0 @VIN@
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 pin vref ibias en marfold
vammeter pin vout 0
cout vout out_esr 1u
resr out_esr 0 0.1

* 60 mA once started, then up at 20 mA/ms; below 0.5 V the load eases off
bload vout 0 i = (60m*min(1, time/2.2m) + 20*max(time - 2.5m, 0)) * min(1, max(v(vout), 0)/0.5)

.control
tran 1u 5.8m
meas tran regulated avg v(vout) from=2.4m to=2.5m
let threshold = 0.95*regulated
meas tran sags when v(vout)=$&threshold fall=1 td=2.5m
meas tran onset find i(vammeter) at=sags
let onset_ma = onset*1000
let regulated_v = regulated
print onset_ma regulated_v
.endc
.end
