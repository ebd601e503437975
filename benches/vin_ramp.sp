* vin_ramp: VIN ramped over 10 ms with EN tied to VIN, at no load and into 36 Ohm
.include ../cells/marfold.spice
.include pins.inc

.param load=1g
vsupply supply 0 pwl(0 0 10u 0 10.01m {vdd})
rsupply supply vin 0.05
renable_tie vin en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1
rload vout 0 {load}

.control
foreach resistance 1g 36
  alterparam load = $resistance
  reset
  tran 2u 14m
  meas tran vout_peak_v max v(vout) from=0 to=14m
  meas tran vout_v avg v(vout) from=13.6m to=14m
end
.endc
.end
