* line_regulation: settled VOUT at VIN from 3.0 to 5.5 V, loads 1 and 50 mA
.include ../../cells/marfold.spice
.include ../../benches/pins.inc

.param load_current=1m
* eleven steps of 0.25 V, each held for 400 us after a 50 us rise
vsupply supply 0 pwl(0 3.0 3.0m 3.0 3.05m 3.25 3.4m 3.25 3.45m 3.5 3.8m 3.5
+ 3.85m 3.75 4.2m 3.75 4.25m 4.0 4.6m 4.0 4.65m 4.25 5.0m 4.25 5.05m 4.5 5.4m 4.5
+ 5.45m 4.75 5.8m 4.75 5.85m 5.0 6.2m 5.0 6.25m 5.25 6.6m 5.25 6.65m 5.5 7.0m 5.5)
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1

* below 0.5 V the load eases off so that VOUT stays above ground
bload vout 0 i = {load_current} * min(1, max(v(vout), 0)/0.5)

.save v(vout)

.control
set wr_singlescale
set wr_vecnames
let supplies = vector(11)*0.25 + 3.0

* mean of each window's last 20 us, held to 20 uV of drift as in load_regulation
foreach current 1m 50m
  let settled = vector(11)
  let drift = vector(11)
  alterparam load_current = $current
  reset
  tran 1u 7m

  let point = 0
  while point < 11
    let stop = 3.0m + point*0.4m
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
    let line_regulation_mv_per_v = (settled[10] - settled[0])*1000/2.5
    let vout_min_v = vecmin(settled)
    let vout_max_v = vecmax(settled)
    let drift_uv = vecmax(drift)*1e6
    print line_regulation_mv_per_v vout_min_v vout_max_v drift_uv
    setplot new
    let vin_v = supplies
    let vout = settled
    setscale vin_v
    wrdata line_regulation_{$current}.txt vout
  else
    let worst = vecmax(drift)
    echo the points at $current have not settled, up to $&worst V of drift
  end
  destroy all
end
.endc
.end
