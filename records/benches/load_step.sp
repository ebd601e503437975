* load_step: 1 to 50 mA and back in 1 us at ESR 20 mOhm and 0.5 Ohm, VOUT against time
.include ../../cells/marfold.spice
.include ../../benches/pins.inc

.param esr=0.02
vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 {esr}

* load profile in volts; below 0.5 V the load eases off so that VOUT stays above ground
vprofile profile 0 pwl(0 1m 2.8m 1m 2.801m 50m 3.0m 50m 3.001m 1m)
bload vout 0 i = v(profile) * min(1, max(v(vout), 0)/0.5)

.save v(vout) v(profile)

.control
set wr_singlescale
set wr_vecnames
foreach resistance 0.02 0.5
  alterparam esr = $resistance
  reset
  tran 0.2u 3.4m 2.7m
  wrdata load_step_{$resistance}.txt v(vout) v(profile)

  meas tran before avg v(vout) from=2.7m to=2.8m
  meas tran lowest min v(vout) from=2.8m to=2.99m
  meas tran highest max v(vout) from=3.0m to=3.4m
  let undershoot_mv = (before - lowest)*1000
  let overshoot_mv = (highest - before)*1000
  print undershoot_mv overshoot_mv
  destroy all
end
.endc
.end
