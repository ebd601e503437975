* foldback: VOUT forced from 0 to 1.746 V at VIN 3.0 and 5.5 V and the corner supply
.include ../cells/marfold.spice
.include pins.inc

* The control section writes both waveforms below before the run.
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 pin vref ibias en marfold
vammeter pin vout 0
cout vout out_esr 1u
resr out_esr 0 0.1

vforce force 0 pwl(0 0 1 0)
rforce force vout 0.1

.save v(vout) i(vammeter) i(vsupply)

.control
* schedule, in seconds and volts
let first_ramp = 4.2m
let top = 1.746
let ramp_time = 3m
let fall = 200u
let edge = 20u
let hold = 400u
let window = 100u
let period = ramp_time + fall + edge + hold

* the corner supply, then 3.0 and 5.5 V where they differ from it
let corner_vin = @vsupply[dc]
let levels = vector(3)
let levels[0] = corner_vin
let count = 1
foreach value 3.0 5.5
  if abs($value - corner_vin) ge 0.01
    let levels[count] = $value
    let count = count + 1
  end
end

* VOUT is held at 0 V from the start until the fold blanking has ended (at
* most 4 ms after EN rises), then raised in 3 ms. FB must rise slower than
* the soft-start ramp (0.57 V/ms at its slowest), or the reference falls
* behind FB and the driver lets go. The part starts only once, because a
* start costs more simulation time than a ramp. After each ramp VOUT is
* pulled back to 0 V in 0.2 ms and the supply moves to the next level with a
* 20 us edge.
let level = corner_vin
let ramp_start = first_ramp
set supply_wave = ( 0 $&level )
set force_wave = ( 0 0 $&ramp_start 0 )
let index = 1
while index lt count
  let ramp_end = ramp_start + ramp_time
  let lowered = ramp_end + fall
  let edge_end = lowered + edge
  let ramp_start = ramp_start + period
  set supply_wave = ( $supply_wave $&lowered $&level )
  let level = levels[index]
  set supply_wave = ( $supply_wave $&edge_end $&level )
  set force_wave = ( $force_wave $&ramp_end $&top $&lowered 0 $&ramp_start 0 )
  let index = index + 1
end
let ramp_end = ramp_start + ramp_time
set force_wave = ( $force_wave $&ramp_end $&top )
alter @vsupply[pwl] = [ $supply_wave ]
alter @vforce[pwl] = [ $force_wave ]

tran 10u $&ramp_end

let fold_line = i(vammeter)*1000
let over_load_line = fold_line - v(vout)/36*1000
let ground = (-i(vsupply) - i(vammeter))*1000

* The margin is taken over each ramp and the 0.1 ms at 0 V before it, the
* short-circuit and ground currents over the 0.1 ms before that.
let margins = vector(count)
let drops = vector(count)
let found = 0
let flat_found = 0
let index = 0
while index lt count
  let level = levels[index]
  let ramp_start = first_ramp + index*period
  let ramp_end = ramp_start + ramp_time
  let held = ramp_start - window
  let earlier = held - window
  let least = 1e30
  meas tran least min over_load_line from=$&held to=$&ramp_end
  if least lt 1e29
    let margins[index] = least
    let found = found + 1
  end

  * how far the line falls from VOUT 1.74 V down to 1.5 V, so the cap and not
  * the fold sets the onset near 1.71 V
  let low_time = 0
  let top_time = 0
  meas tran low_time when v(vout)=1.5 rise=1 td=$&ramp_start
  meas tran top_time when v(vout)=1.74 rise=1 td=$&ramp_start
  if (low_time gt ramp_start) and (top_time gt low_time) and (top_time lt ramp_end)
    let line_top = 0
    let line_least = 0
    meas tran line_top find fold_line at=$&top_time
    meas tran line_least min fold_line from=$&low_time to=$&top_time
    if (line_top gt 0) and (line_least gt 0)
      let drops[index] = 100*(1 - line_least/line_top)
      let flat_found = flat_found + 1
    end
  end
  if abs(level - 5.5) lt 0.01
    let shorted = 1e30
    meas tran shorted avg fold_line from=$&earlier to=$&held
    if shorted lt 1e29
      let isc_ma = shorted
      print isc_ma
    end
    * the regulator's own current with VOUT at 0 V (mostly the driver branch
    * at its ceiling), which no row judges
    meas tran ground_ma avg ground from=$&earlier to=$&held
  end
  let index = index + 1
end

if found eq count
  let fold_margin_ma = vecmin(margins)
  print fold_margin_ma
else
  echo a ramp was not measured, so no fold margin is printed
end
if flat_found eq count
  let knee_drop_pct = vecmax(drops)
  print knee_drop_pct
else
  echo VOUT did not pass 1.5 and 1.74 V within every ramp, so no knee figure is printed
end
.endc
.end
