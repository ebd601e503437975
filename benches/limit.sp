* limit: current-limit onset at VIN 3.0, 4.0, 5.5 V and the corner supply
.include ../cells/marfold.spice
.include pins.inc

.param supply_level={vdd}
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

* The onset is read as the regulator's own output current, at the pin, so
* the output capacitor's discharge as VOUT sags is not counted in it.
xdut vin 0 pin vref ibias en marfold
vammeter pin vout 0
cout vout out_esr 1u
resr out_esr 0 0.1

* 60 mA once started, then up at 20 mA/ms; below 0.5 V the load eases off
bload vout 0 i = (60m*min(1, time/2.2m) + 20*max(time - 2.5m, 0)) * min(1, max(v(vout), 0)/0.5)

.control
* The corner supply, then 3.0, 4.0 and 5.5 V where they differ from it
let corner_vin = @vsupply[dc]
let onsets = vector(4)
let run = 0
foreach value 0 3.0 4.0 5.5
  let wanted = 1
  if $value gt 0
    if abs($value - corner_vin) lt 0.01
      let wanted = 0
    else
      alterparam supply_level = $value
      reset
    end
  end
  if wanted gt 0
    tran 1u 5.8m
    meas tran regulated avg v(vout) from=2.4m to=2.5m
    let threshold = 0.95*regulated
    meas tran sags when v(vout)=$&threshold fall=1 td=2.5m
    meas tran onset find i(vammeter) at=sags
    let onsets[run] = onset*1000
    unlet regulated
    unlet sags
    unlet onset
    let run = run + 1
  end
end
let onsets = onsets[0,run - 1]
let onset_min_ma = vecmin(onsets)
let onset_max_ma = vecmax(onsets)
print onset_min_ma onset_max_ma
.endc
.end
