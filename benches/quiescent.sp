* quiescent: VIN current at 5 V, no load, EN high
.include ../cells/marfold.spice
.include pins.inc

vsupply supply 0 5.0
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 5.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1

.tran 1u 4m
.meas tran supply_current avg i(vsupply) from=3.6m to=4m
.meas tran iq_ua param='-supply_current*1e6'
.end
