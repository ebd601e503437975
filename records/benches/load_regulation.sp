* load_regulation: settled VOUT at loads from 0.1 to 50 mA, VIN 3.0, 4.0 and 5.5 V
.include ../../cells/marfold.spice
.include ../../benches/pins.inc

.param supply_level=5.0
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1

* load profile in volts, eleven steps up, each held for 500 us after a 50 us
* rise; below 0.5 V the load eases off so that VOUT stays above ground
vprofile profile 0 pwl(0 0.1m 3.0m 0.1m 3.05m 0.2m 3.5m 0.2m 3.55m 0.5m 4.0m 0.5m
+ 4.05m 1m 4.5m 1m 4.55m 2m 5.0m 2m 5.05m 5m 5.5m 5m 5.55m 10m 6.0m 10m
+ 6.05m 20m 6.5m 20m 6.55m 30m 7.0m 30m 7.05m 40m 7.5m 40m 7.55m 50m 8.0m 50m)
bload vout 0 i = v(profile) * min(1, max(v(vout), 0)/0.5)

.save v(vout) v(profile)

.control
set wr_singlescale
set wr_vecnames
let loads = vector(11)
let loads[0] = 0.1m
let loads[1] = 0.2m
let loads[2] = 0.5m
let loads[3] = 1m
let loads[4] = 2m
let loads[5] = 5m
let loads[6] = 10m
let loads[7] = 20m
let loads[8] = 30m
let loads[9] = 40m
let loads[10] = 50m

* Each point is the mean of the last 20 us of its window. The whole curve
* spans about a millivolt and the lag network's tail takes about 100 us, so a
* point that moved more than 20 uV from 40 us earlier voids the supply's curve.
foreach supply 3.0 4.0 5.5
  let settled = vector(11)
  let drift = vector(11)
  alterparam supply_level = $supply
  reset
  tran 1u 8m

  let point = 0
  while point < 11
    let stop = 3.0m + point*0.5m
    let begin = stop - 20u
    let early_stop = stop - 40u
    let early_begin = stop - 60u
    meas tran level avg v(vout) from=$&begin to=$&stop
    meas tran earlier avg v(vout) from=$&early_begin to=$&early_stop
    let settled[point] = level
    let drift[point] = abs(level - earlier)
    unlet level
    unlet earlier
    let point = point + 1
  end

  if vecmax(drift) le 20u
    let load_regulation_mv = (settled[0] - settled[10])*1000
    let vout_min_v = vecmin(settled)
    let vout_max_v = vecmax(settled)
    let drift_uv = vecmax(drift)*1e6
    print load_regulation_mv vout_min_v vout_max_v drift_uv
    setplot new
    let load_ma = loads*1000
    let vout = settled
    setscale load_ma
    wrdata load_regulation_{$supply}.txt vout
  else
    let worst = vecmax(drift)
    echo the points at VIN $supply V have not settled, up to $&worst V of drift
  end
  destroy all
end
.endc
.end
