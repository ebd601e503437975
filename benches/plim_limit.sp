* plim_limit: current limit and pass dissipation of the power-limit variant at VIN 3.0 to 5.5 V
.include ../cells/marfold_plim.spice
.include pins.inc

.param supply_level={vdd}
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

* read at the pin, as in the limit bench
xdut vin 0 pin vref ibias en marfold_plim
vammeter pin vout 0
cout vout out_esr 1u
resr out_esr 0 0.1

* 30 mA once started, well below the limit at VIN 5.5 V, then up at 20 mA/ms;
* below 0.5 V the load eases off
bload vout 0 i = (30m*min(1, time/2.2m) + 20*max(time - 2.5m, 0)) * min(1, max(v(vout), 0)/0.5)

.control
* The corner supply, then the other levels where they differ from it
let corner_vin = @vsupply[dc]
compose levels values 3.0 4.0 4.5 5.0 5.5
let limits = vector(5)
let powers = vector(5)
let found = vector(5)*0
foreach value 0 3.0 4.0 4.5 5.0 5.5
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
    tran 1u 7.5m
    meas tran regulated avg v(vout) from=2.4m to=2.5m
    let threshold = 0.95*regulated
    meas tran sags when v(vout)=$&threshold fall=1 td=2.5m
    meas tran limit find i(vammeter) at=sags
    * pass dissipation from the pin voltages and the output current
    meas tran input_v find v(vin) at=sags
    meas tran output_v find v(pin) at=sags
    let index = 0
    while index lt 5
      if abs(levels[index] - supply_now) lt 0.01
        let limits[index] = limit*1000
        let powers[index] = (input_v - output_v)*limit*1000
        let found[index] = 1
      end
      let index = index + 1
    end
    unlet regulated
    unlet sags
    unlet limit
    unlet input_v
    unlet output_v
  end
end

* A level that was not run prints nothing.
if vecmin(found) gt 0
  let limit_3v0_ma = limits[0]
  let limit_4v0_ma = limits[1]
  let limit_4v5_ma = limits[2]
  let limit_5v0_ma = limits[3]
  let limit_5v5_ma = limits[4]
  let power_3v0_mw = powers[0]
  let power_4v0_mw = powers[1]
  let power_4v5_mw = powers[2]
  let power_5v0_mw = powers[3]
  let power_5v5_mw = powers[4]
  let power_max_mw = vecmax(powers)
  print limit_3v0_ma limit_4v0_ma limit_4v5_ma limit_5v0_ma limit_5v5_ma
  print power_3v0_mw power_4v0_mw power_4v5_mw power_5v0_mw power_5v5_mw power_max_mw
else
  echo a supply level was not run
end
.endc
.end
