* plim_start_load: power-limit variant, EN rises into a 50 mA constant-current load at the corner supply, 3.0 and 5.5 V
.include ../cells/marfold_plim.spice
.include pins.inc

.param supply_level={vdd}
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold_plim
cout vout out_esr 1u
resr out_esr 0 0.1

* a logic or sensor domain: 50 mA down to 50 mV, present before EN rises
bload vout 0 i = 50m * min(1, max(v(vout), 0)/50m)

.save v(vout)

.control
* VOUT read 3 ms after EN rises, at the corner supply and at 3.0 and 5.5 V
* where they differ from it
let corner_vin = @vsupply[dc]
foreach value 0 3.0 5.5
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
    tran 1u 3.04m
    meas tran vout_v avg v(vout) from=3.0m to=3.04m
    destroy all
  end
end
.endc
.end
