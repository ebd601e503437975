* ibias: current-limit onset and start-up VOUT at IBIAS 1.6, 2.0 and 2.4 uA
.include ../cells/marfold.spice
.include pins.inc

vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u {vdd})
renable enable_drive en 10k

* regulator, ammeter at the pin, load
xdut vin 0 pin vref ibias en marfold
vammeter pin vout 0
cout vout out_esr 1u
resr out_esr 0 0.1
rload vout 0 36

* added load, 200 mA/ms from 4.05 ms, easing off below 0.5 V
* The ramp starts after the fold blanking's 4 ms limit. A ramp ten times slower
* moves the onset by about 0.1% (tt, 2.0 uA), so this one reads as quasi-static.
.param ramp_start=4.05m ramp_rate=200
.csparam ramp_start={ramp_start}
.csparam ramp_rate={ramp_rate}
bramp vout 0 i = ramp_rate*max(time - ramp_start, 0) * min(1, max(v(vout), 0)/0.5)

.save v(vout) i(vammeter) v(xdut.xsplit.blank)

.control
compose bias_currents values 1.6u 2.0u 2.4u
let vouts = vector(3)*0
let vout_found = vector(3)*0
let onsets = vector(3)*0
let onset_found = vector(3)*0
let supply = @vsupply[dc]
let end_time = ramp_start + 0.2/ramp_rate
let k = 0
foreach tag 1u6 2u0 2u4
  * reset drops the paused run and undoes alter, so the current is set after it
  reset
  let bias = bias_currents[k]
  alter @ibias_source[dc] = $&bias

  * start into 36 Ohm, paused at the ramp
  stop when time > $&ramp_start
  tran 1u $&end_time
  delete all
  let last = length(time) - 1
  if time[last] lt ramp_start
    echo start ended early, no figures at $tag
  else
    * a failed meas keeps its old value, so each starts from an impossible one
    let vout_start = 0
    meas tran vout_start avg v(vout) from=3.6m to=4m
    if vout_start gt 0
      let vouts[k] = vout_start
      let vout_found[k] = 1
      echo vout_{$tag}_v = $&vout_start
    end
    let blank_at_ramp = v(xdut.xsplit.blank)[last]
    let vout_at_ramp = v(vout)[last]

    * ramp until VOUT is 10% low
    let threshold = 0.95*vout_start
    let stop_level = 0.9*vout_start
    stop when v(vout) < $&stop_level
    resume
    delete all
    let ramping = time ge ramp_start
    let vout_least = vecmin(v(vout)*ramping + (1 - ramping)*supply)

    * onset only past the blanking and through a real crossing
    if blank_at_ramp gt supply/2
      echo fold still blanked at the ramp, no onset at $tag
    else
      if (vout_at_ramp gt threshold) & (vout_least lt threshold)
        let sags = 0
        let onset_now = 0
        meas tran sags when v(vout)=$&threshold fall=1 td=$&ramp_start
        if sags gt ramp_start
          meas tran onset_now find i(vammeter) at=$&sags
        end
        if onset_now gt 0
          let onset_ma = onset_now*1000
          let onsets[k] = onset_ma
          let onset_found[k] = 1
          echo onset_{$tag}_ma = $&onset_ma
        end
      else
        echo VOUT did not cross 95% on the ramp, no onset at $tag
      end
    end
  end
  let k = k + 1
end

* spread over IBIAS
if vecmin(vout_found) gt 0
  let vout_min_v = vecmin(vouts)
  let vout_max_v = vecmax(vouts)
  print vout_min_v vout_max_v
end
if vecmin(onset_found) gt 0
  let shift = abs(onsets/onsets[1] - 1)*100
  let onset_shift_pct = vecmax(shift)
  print onset_shift_pct
end
.endc
.end
