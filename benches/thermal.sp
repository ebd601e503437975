* thermal: die temperatures at which the output shuts down and restarts, and a restart at 125 C
.include ../cells/marfold.spice
.include pins.inc

* A DC temperature sweep re-solves every point, so the comparator lands in
* whichever state Newton finds and no hysteresis shows. Each temperature is
* held instead, from a start state forced by .ic, and the shared off signal is
* read after 100 us.
.param start_hot=0
vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_drive 0 3.0
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1
rload vout 0 36
.ic v(xdut.xsplit.hot)={start_hot*vdd} v(xdut.xsplit.xthermal.hotb)={(1 - start_hot)*vdd}

.control
* The bisections assume a trip inside 120 to 166 C and a release above 20 C, so
* each end is checked first and nothing is printed where one is not so. Flags
* are made after destroy, in the constant plot, so that they outlive the runs.
set temp = 120
tran 0.5u 100u
let final = length(time) - 1
if v(xdut.xsplit.off)[final] lt v(vin)[final]/2
  destroy all
  let cool_start_runs = 1
else
  destroy all
  let cool_start_runs = 0
end
set temp = 166
tran 0.5u 100u
let final = length(time) - 1
if v(xdut.xsplit.off)[final] gt v(vin)[final]/2
  destroy all
  let hot_end_trips = 1
else
  destroy all
  let hot_end_trips = 0
end

* trip: lowest temperature at which a cool start ends shut down
let low = 120
let high = 166
let step = 0
while step lt 9
  let middle = (low + high)/2
  set temp = $&middle
  tran 0.5u 100u
  let final = length(time) - 1
  if v(xdut.xsplit.off)[final] gt v(vin)[final]/2
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let trip_c = high

alterparam start_hot = 1
reset
set temp = 20
tran 0.5u 100u
let final = length(time) - 1
if v(xdut.xsplit.off)[final] lt v(vin)[final]/2
  destroy all
  let cold_end_releases = 1
else
  destroy all
  let cold_end_releases = 0
end

* release: highest temperature at which a tripped start ends running
let low = 20
let high = trip_c
let step = 0
while step lt 9
  let middle = (low + high)/2
  set temp = $&middle
  tran 0.5u 100u
  let final = length(time) - 1
  if v(xdut.xsplit.off)[final] lt v(vin)[final]/2
    let low = middle
  else
    let high = middle
  end
  destroy all
  let step = step + 1
end
let release_c = low

if cool_start_runs * hot_end_trips * cold_end_releases gt 0
  let hysteresis_c = trip_c - release_c
  print trip_c release_c hysteresis_c
else
  echo thermal search ends not as assumed: $&cool_start_runs $&hot_end_trips $&cold_end_releases
end

* restart from the tripped state at 125 C
set temp = 125
tran 1u 3m
meas tran restart_125c_v avg v(vout) from=2.8m to=3m
.endc
.end
