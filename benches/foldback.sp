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

* forcing source: 0 V until the fold blanking of a start into a short has
* ended (at most 4 ms after EN rises), then up to 1.746 V in 3 ms. FB must
* rise slower than the soft-start ramp (0.57 V/ms at its slowest), or the
* reference falls behind FB and the driver lets go.
vforce force 0 pwl(0 0 4.2m 0 7.2m 1.746)
rforce force vout 0.1

.save all @m.xdut.xsplit.xcore.xdriver.xcs.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
let margins = vector(3)
let run = 0
foreach value 0 3.0 5.5
  if $value gt 0
    alterparam supply_level = $value
    reset
  end
  tran 1u 7.2m
  let fold_line = i(vammeter)*1000
  let over_load_line = fold_line - v(vout)/36*1000
  meas tran least min over_load_line from=4.1m to=7.2m
  let margins[run] = least
  if $value eq 5.5
    meas tran shorted avg fold_line from=4.0m to=4.1m
    let isc_ma = shorted
    print isc_ma
    * driver branch current with VOUT at 0 V, which no row judges
    let branch = @m.xdut.xsplit.xcore.xdriver.xcs.msky130_fd_pr__nfet_g5v0d10v5[id]*1000
    meas tran driver_branch_ma avg branch from=4.0m to=4.1m
  end
  unlet least
  let run = run + 1
end
let fold_margin_ma = vecmin(margins)
print fold_margin_ma
.endc
.end
