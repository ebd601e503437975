* short: hard output short while running into 36 Ohm, then release, at the corner supply and 5.5 V
.include ../cells/marfold.spice
.include pins.inc

.param supply_level={vdd}
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1
rload vout 0 36

* 10 mOhm short from 3.0 to 4.0 ms, 1 us edges
* The short's resistance moves between 1 MOhm and 10 mOhm in equal ratios over each edge,
* so the edges are real and the printed peak does not depend on the time step.
vshort short_drive 0 pwl(0 0 3m 0 3.001m 1 4m 1 4.001m 0)
bshort vout 0 i = v(vout)*1e-6*pow(10, 8*v(short_drive))

.save v(vout) i(vsupply)

.control
* The corner supply, then 5.5 V if it differs from it
let corner_vin = @vsupply[dc]
foreach value 0 5.5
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
    tran 1u 7m
    meas tran vout_restart_v avg v(vout) from=6.6m to=7m

    * the short itself and the restart, which no row judges
    let supply_ma = -i(vsupply)*1000
    meas tran short_peak_ma max supply_ma from=3m to=4m
    let during = (time ge 3m)*(time le 4m)
    let above = (supply_ma gt 150)*during
    let last_above = vecmax(time*above)
    let first_above = vecmin(time*above + (1 - above))
    let short_over_us = 0
    if last_above > 0
      let short_over_us = (last_above - first_above)*1e6
    end
    meas tran restart_peak_v max v(vout) from=4m to=7m
    print short_peak_ma short_over_us restart_peak_v
    unlet vout_restart_v
    unlet short_peak_ma
    unlet short_over_us
    unlet restart_peak_v
    unlet during
    unlet above
    unlet last_above
    unlet first_above
    destroy all
  end
end
.endc
.end
