* dropout: settled VOUT on falling VIN steps at 50 mA, read where VOUT has fallen 2%
.include ../cells/marfold.spice
.include pins.inc

* supply: corner VIN while starting, down to 2.4 V in 1 ms, 2 ms there for the
* output to recover from that ramp, then 90 steps of 5 mV down to 1.95 V, each
* held 400 us with a 10 us edge
* A sweep reads the lag network's settling rather than dropout (583 mV at
* 1.6 V/ms against 384 mV from these steps, ss_cold), because near the 2% point
* the loop gain is low and the lag network settles slowly.
.param top=2.4 step=5m hold=400u edge=10u
bsupply supply 0 v = time < 3m ? {vdd} : time < 4m ? {vdd} - ({vdd} - top)*(time - 3m)/1m
+ : top - step*max(0, floor((time - 6m)/hold) - 1 + min(1, (time - 6m - floor((time - 6m)/hold)*hold)/edge))
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1

* 50 mA once started; below 0.5 V the load eases off so that VOUT stays above ground
bload vout 0 i = 50m * min(1, max(time - 2.2m, 0)/0.1m) * min(1, max(v(vout), 0)/0.5)

.save v(vin) v(vout) @m.xdut.xsplit.xpass.xpass.msky130_fd_pr__pfet_g5v0d10v5[id]
.tran 1u 42.4m

.control
run
let pass = @m.xdut.xsplit.xpass.xpass.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran regulated avg v(vout) from=2.9m to=3m
let threshold = 0.98*regulated

* Each step is the mean of the last 20 us of its hold, and a step above the
* threshold whose mean moved more than 0.5 mV from 40 us earlier has not settled. The 2% point is
* interpolated between the last step above the threshold and the first below it.
* With these steps the lockout falls at ss_cold (near VIN 2.15 V) before VOUT is
* 2% low, and the figure is read where VOUT collapses, to within one step.
let index = 0
let found = 0
let unsettled = 0
let above_vin = 0
let above_vout = 0
let above_pass = 0
while index lt 90
  let stop = 6m + (index + 1)*400u
  let begin = stop - 20u
  let early_stop = stop - 40u
  let early_begin = stop - 60u
  meas tran level avg v(vout) from=$&begin to=$&stop
  meas tran earlier avg v(vout) from=$&early_begin to=$&early_stop
  meas tran supply_level avg v(vin) from=$&begin to=$&stop
  meas tran pass_level avg pass from=$&begin to=$&stop
  if (level gt threshold) & (abs(level - earlier) gt 0.5m)
    echo step $&index at $&stop s has not settled: $&earlier V then $&level V
    let unsettled = unsettled + 1
  end
  if level lt threshold
    if index gt 0
      let share = (above_vout - threshold)/(above_vout - level)
      let vin_there = above_vin + share*(supply_level - above_vin)
      let pass_ma = 1000*(above_pass + share*(pass_level - above_pass))
      let found = 1
      if level lt 1
        echo VOUT fell to $&level V at VIN $&supply_level V, so the lockout ended the run of steps
      end
    end
    let index = 90
  else
    let above_vin = supply_level
    let above_vout = level
    let above_pass = pass_level
  end
  unlet level
  unlet earlier
  unlet supply_level
  unlet pass_level
  let index = index + 1
end

* no figure unless the 2% point lies inside the steps and every step to it settled
if found eq 1
  if unsettled eq 0
    let dropout_mv = (vin_there - threshold)*1000
    print dropout_mv pass_ma
  end
end
.endc
.end
