* foldback: VOUT forced from 0 to 1.746 V at VIN 3.0 and 5.5 V and the corner supply
.include ../cells/marfold.spice
.include pins.inc

.param supply_level={vdd}
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 pin vref ibias en marfold
vammeter pin vout 0
cout vout out_esr 1u
resr out_esr 0 0.1

* forcing source: 0 V until the fold blanking of a start into a short has
* ended (at most 4 ms after EN rises), then up to 1.746 V in 3 ms. FB must
* rise slower than the soft-start ramp (0.57 V/ms at its slowest), or the
* reference falls behind FB and the driver lets go.
vforce force 0 pwl(0 0 4.2m 0 7.2m 1.746)
rforce force vout 0.1

.control
* The corner supply, then 3.0 and 5.5 V where they differ from it
let corner_vin = @vsupply[dc]
let margins = vector(3)
let run = 0
foreach value 0 3.0 5.5
  let wanted = 1
  let supply_now = corner_vin
  if $value gt 0
    let supply_now = $value
    if abs($value - corner_vin) lt 0.01
      let wanted = 0
    else
      alterparam supply_level = $value
      reset
    end
  end
  if wanted gt 0
    tran 1u 7.2m
    let fold_line = i(vammeter)*1000
    let over_load_line = fold_line - v(vout)/36*1000
    meas tran least min over_load_line from=4.1m to=7.2m
    let margins[run] = least
    if abs(supply_now - 5.5) lt 0.01
      meas tran shorted avg fold_line from=4.0m to=4.1m
      let isc_ma = shorted
      print isc_ma
      * the regulator's own current with VOUT at 0 V (mostly the driver branch
      * at its ceiling), which no row judges
      let ground = (-i(vsupply) - i(vammeter))*1000
      meas tran ground_ma avg ground from=4.0m to=4.1m
    end
    unlet least
    let run = run + 1
  end
end
let margins = margins[0,run - 1]
let fold_margin_ma = vecmin(margins)
print fold_margin_ma
.endc
.end
