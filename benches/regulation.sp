* regulation: settled VOUT over VIN 3.0 to 5.5 V (and the corner supply) by loads 0.1 to 50 mA
.include ../cells/marfold.spice
.include pins.inc

* supply: corner VIN, then 5.5, 4.0 and 3.0 V, each held for four loads
vsupply supply 0 pwl(0 {vdd} 3800u {vdd} 3810u 5.5 5600u 5.5 5610u 4.0 7400u 4.0 7410u 3.0)
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1

* load: 0.1, 1, 10 and 50 mA for each supply, set in volts on a profile node;
* below 0.5 V the load eases off so that VOUT stays above ground
* Each rise takes 50 us and each window 400 us, because the lag network leaves a
* slow tail after a load step. From 50 mA back to 0.1 mA the load ramps down
* over 200 us and that window lasts 600 us, because only 0.1 mA is left to
* discharge the overshoot from the 1 uF.
bload vout 0 i = v(profile) * min(1, max(v(vout), 0)/0.5)
vprofile profile 0 pwl(0 0.1m 2600u 0.1m 2650u 1m 3000u 1m 3050u 10m 3400u 10m 3450u 50m
+ 3800u 50m 4000u 0.1m 4400u 0.1m 4450u 1m 4800u 1m 4850u 10m 5200u 10m 5250u 50m
+ 5600u 50m 5800u 0.1m 6200u 0.1m 6250u 1m 6600u 1m 6650u 10m 7000u 10m 7050u 50m
+ 7400u 50m 7600u 0.1m 8000u 0.1m 8050u 1m 8400u 1m 8450u 10m 8800u 10m 8850u 50m)

.control
tran 1u 9.2m

* Each point is the mean of the last 20 us of its window. A point whose mean
* moved more than 0.5 mV from 40 us earlier has not settled, and then no figure
* is printed. The lag network's tail moves a point about 0.2 mV there, a few
* millivolts from its end, while an overshoot that only 0.1 mA discharges
* moves it about 4 mV.
let ends = vector(16)
let block = 0
while block < 4
  let ends[4*block] = 2.6m + block*1.8m
  let ends[4*block + 1] = ends[4*block] + 400u
  let ends[4*block + 2] = ends[4*block] + 800u
  let ends[4*block + 3] = ends[4*block] + 1.2m
  let block = block + 1
end

let settled = vector(16)
let unsettled = 0
let window = 0
while window < 16
  let stop = ends[window]
  let begin = stop - 20u
  let early_stop = stop - 40u
  let early_begin = stop - 60u
  meas tran level avg v(vout) from=$&begin to=$&stop
  meas tran earlier avg v(vout) from=$&early_begin to=$&early_stop
  let settled[window] = level
  if abs(level - earlier) gt 0.5m
    echo window $&window at $&stop s has not settled: $&earlier V then $&level V
    let unsettled = unsettled + 1
  end
  unlet level
  unlet earlier
  let window = window + 1
end

if unsettled eq 0
  let vout_min_v = vecmin(settled)
  let vout_max_v = vecmax(settled)
  print vout_min_v vout_max_v
end
.endc
.end
