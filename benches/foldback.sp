* foldback: VOUT forced from 0 to 1.746 V at VIN 3.0 and 5.5 V and the corner supply
.include ../cells/ldo_core.spice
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

* forcing source: 0 V while the bias settles, then up to 1.746 V at 1.746 V/ms
vforce force 0 pwl(0 0 1m 0 2m 1.746)
rforce force vout 0.1

.control
let margins = vector(3)
let run = 0
foreach value 0 3.0 5.5
  if $value gt 0
    alterparam supply_level = $value
    reset
  end
  tran 1u 2m
  let fold_line = i(vammeter)*1000
  let over_load_line = fold_line - v(vout)/36*1000
  meas tran least min over_load_line from=0.9m to=2m
  let margins[run] = least
  if $value eq 5.5
    meas tran shorted avg fold_line from=0.8m to=0.9m
    let isc_ma = shorted
    print isc_ma
  end
  unlet least
  let run = run + 1
end
let fold_margin_ma = vecmin(margins)
print fold_margin_ma
.endc
.end
