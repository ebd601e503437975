* limit: current-limit onset at VIN 3.0, 4.0, 5.5 V and the corner supply
.include ../cells/marfold.spice
.include pins.inc

* The control section writes both waveforms below before the run.
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

* The onset is read as the regulator's own output current, at the pin, so
* the output capacitor's discharge as VOUT sags is not counted in it.
xdut vin 0 pin vref ibias en marfold
vammeter pin vout 0
cout vout out_esr 1u
resr out_esr 0 0.1

* load demand, one volt an ampere
vdemand demand 0 pwl(0 0 1 0)

* The load eases off from 1.6 V down to 1.45 V, so past the onset VOUT stays
* in that band instead of collapsing into the fold, and it recovers as soon
* as the demand falls. The 5% point lies above 1.67 V even with VOUT 3 sigma
* low, and there the load is exactly the demand.
bload vout 0 i = v(demand) * min(1, max(v(vout) - 1.45, 0)/0.15)

.save v(vout) i(vammeter)

.control
* schedule, in seconds and amperes
let first_ramp = 2.5m
let rate = 30
let bottom = 60m
let top = 130m
let back_off = 200u
let edge = 20u
let settle = 800u
let window = 100u
let ramp_time = (top - bottom)/rate
let period = ramp_time + back_off + edge + settle + window

* the corner supply, then 3.0, 4.0 and 5.5 V where they differ from it
let corner_vin = @vsupply[dc]
let levels = vector(4)
let levels[0] = corner_vin
let count = 1
foreach value 3.0 4.0 5.5
  if abs($value - corner_vin) ge 0.01
    let levels[count] = $value
    let count = count + 1
  end
end

* The part starts only once, at the corner supply, because a start costs
* more simulation time than a ramp. After each ramp the load backs off to
* the bottom and the supply moves to the next level with a 20 us edge.
let level = corner_vin
let ramp_start = first_ramp
let loaded = 2.2m
set supply_wave = ( 0 $&level )
set demand_wave = ( 0 0 $&loaded $&bottom $&ramp_start $&bottom )
let index = 1
while index lt count
  let ramp_end = ramp_start + ramp_time
  let backed_off = ramp_end + back_off
  let edge_end = backed_off + edge
  let ramp_start = ramp_start + period
  set supply_wave = ( $supply_wave $&backed_off $&level )
  let level = levels[index]
  set supply_wave = ( $supply_wave $&edge_end $&level )
  set demand_wave = ( $demand_wave $&ramp_end $&top $&backed_off $&bottom $&ramp_start $&bottom )
  let index = index + 1
end
let ramp_end = ramp_start + ramp_time
set demand_wave = ( $demand_wave $&ramp_end $&top )
alter @vsupply[pwl] = [ $supply_wave ]
alter @vdemand[pwl] = [ $demand_wave ]

tran 10u $&ramp_end

* VOUT 5% below its level just before each ramp, within that ramp
let onsets = vector(count)
let found = 0
let index = 0
while index lt count
  let ramp_start = first_ramp + index*period
  let ramp_end = ramp_start + ramp_time
  let before = ramp_start - window
  let regulated = 0
  meas tran regulated avg v(vout) from=$&before to=$&ramp_start
  let threshold = 0.95*regulated
  let sags = 0
  meas tran sags when v(vout)=$&threshold fall=1 td=$&ramp_start
  let onset = 0
  if (sags gt ramp_start) and (sags lt ramp_end)
    meas tran onset find i(vammeter) at=$&sags
  end
  if onset gt 0
    let onsets[index] = onset*1000
    let found = found + 1
  end
  let index = index + 1
end

if found eq count
  let onset_min_ma = vecmin(onsets)
  let onset_max_ma = vecmax(onsets)
  print onset_min_ma onset_max_ma
else
  echo VOUT did not fall 5% within every ramp, so no onset is printed
end
.endc
.end
