* regulation: VOUT over VIN 3.0 to 5.5 V (and the corner supply) by loads 0.1 to 50 mA
.include ../cells/ldo_core.spice
.include ../cells/marfold.spice
.include pins.inc

* supply: corner VIN, then 5.5, 4.0 and 3.0 V, each held for four load steps
vsupply supply 0 pwl(0 {vdd} 3000u {vdd} 3001u 5.5 3400u 5.5 3401u 4.0 3800u 4.0 3801u 3.0)
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1

* load: 0.1, 1, 10, 50 mA in 100 us windows from 2.6 ms, set in volts on a
* profile node; below 0.5 V the load eases off so that VOUT stays above ground
bload vout 0 i = v(profile) * min(1, max(v(vout), 0)/0.5)
vprofile profile 0 pwl(0 0.1m 2700u 0.1m 2701u 1m 2800u 1m 2801u 10m 2900u 10m 2901u 50m
+ 3000u 50m 3001u 0.1m 3100u 0.1m 3101u 1m 3200u 1m 3201u 10m 3300u 10m 3301u 50m
+ 3400u 50m 3401u 0.1m 3500u 0.1m 3501u 1m 3600u 1m 3601u 10m 3700u 10m 3701u 50m
+ 3800u 50m 3801u 0.1m 3900u 0.1m 3901u 1m 4000u 1m 4001u 10m 4100u 10m 4101u 50m)

.control
tran 1u 4.2m
let settled = vector(16)
let window = 0
while window < 16
  let stop = 2.7m + window*100u
  let begin = stop - 20u
  meas tran level avg v(vout) from=$&begin to=$&stop
  let settled[window] = level
  unlet level
  let window = window + 1
end
let vout_min_v = vecmin(settled)
let vout_max_v = vecmax(settled)
print vout_min_v vout_max_v
.endc
.end
