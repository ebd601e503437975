* short_fast: hard output short with a 100 ns edge while running at 50 mA, corner supply and 5.5 V
.include ../cells/marfold.spice
.include pins.inc

.param supply_level={vdd}
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.02
rload vout 0 36

* 10 mOhm from 3.0 ms, 100 ns edge
* The short's resistance falls from 1 MOhm to 10 mOhm in equal ratios over 100 ns. A switch
* model closes within one time step, and the pass drain's junction charge then reads as a
* current spike of amperes that depends on the step.
vshort short_drive 0 pwl(0 0 3m 0 3.0001m 1)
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
    tran 100n 3.03m
    let supply_ma = -i(vsupply)*1000
    meas tran running avg supply_ma from=2.99m to=3.0m
    meas tran peak_ma max supply_ma from=3.0m to=3.03m
    * only a regulator that was carrying its 50 mA before the short gives a figure
    let started = (running gt 45)*(running lt 60)

    * span from the first to the last sample above 150 mA after the edge
    let after = time ge 3.0m
    let above = (supply_ma gt 150)*after
    let last_above = vecmax(time*above)
    let first_above = vecmin(time*above + (1 - above))
    let over_us = 0
    if last_above > 0
      let over_us = (last_above - first_above)*1e6
    end
    if started > 0
      print running peak_ma over_us
    else
      echo not running at 50 mA before the short: $&running mA
    end
    meas tran after_ma avg supply_ma from=3.025m to=3.03m
    unlet running
    unlet peak_ma
    unlet after
    unlet above
    unlet last_above
    unlet first_above
    unlet over_us
    unlet started
    unlet after_ma
    destroy all
  end
end
.endc
.end
