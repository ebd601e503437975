* plim_loop: power-limit variant, limit loop gain by Tian's probe at the limiter output, onset and shorted, both ESR ends, VIN 3.0 and 5.5 V
.include ../cells/marfold_plim.spice
.include pins.inc

.param esr=0.02 load=36 supply_level={vdd}
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 3.0
renable enable_drive en 10k

* probe: the limiter output LIMIT returns, GATE (pass and sense gates) goes
* forward. A probe at the sense gates alone leaves the path through VOUT and the
* sense cascodes closed.
xdut vin 0 vout vref ibias en fb fb gate limit marfold_plim_split
vprobe gate limit dc 0 ac 1
iprobe 0 limit dc 0 ac 0

cout vout out_esr 1u
resr out_esr 0 {esr}
rload vout 0 {load}

.control
* Newton alone does not find the operating point at light load and the cold
* corner, so the fallback is a 6 ms start-up, long enough for the soft-start.
optran 1 1 1 10u 6m 0
set filetype=binary

* The cap acts at VIN 3.0 V and the power term at 5.5 V, so both are probed at
* every corner.
foreach supply 3.0 5.5
  alterparam supply_level = $supply
  alterparam load = 36
  alterparam esr = 0.02
  reset

* onset: bisect the load resistance until VOUT sits 5% below 1.8 V. The ESR
* does not move the operating point, so one bisection serves both ends.
  let low = 5
  let high = 40
  let step = 0
  while step lt 12
    let middle = (low + high)/2
    alterparam load = $&middle
    reset
    op
    if v(vout) lt 1.71
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end

* An onset that the bisection did not reach writes no probe files, so the post fails.
  if abs(v(vout) - 1.71) gt 0.02
    echo onset not reached: VOUT $&v(vout) V with $&middle Ohm
  else
    foreach resistance 0.02 0.5
      alterparam esr = $resistance
      reset
      ac dec 20 1m 1g
      let probe_return = v(limit)
      let probe_forward = v(gate)
      let probe_current = i(vprobe)
      write tian_onset_{$supply}v_{$resistance}_v.raw probe_return probe_forward probe_current
      alter @vprobe[acmag] = 0
      alter @iprobe[acmag] = 1
      ac dec 20 1m 1g
      let probe_return = v(limit)
      let probe_forward = v(gate)
      let probe_current = i(vprobe)
      write tian_onset_{$supply}v_{$resistance}_i.raw probe_return probe_forward probe_current
    end
  end

* hard short
  alterparam load = 0.01
  foreach resistance 0.02 0.5
    alterparam esr = $resistance
    reset
    ac dec 20 1m 1g
    let probe_return = v(limit)
    let probe_forward = v(gate)
    let probe_current = i(vprobe)
    write tian_short_{$supply}v_{$resistance}_v.raw probe_return probe_forward probe_current
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 1m 1g
    let probe_return = v(limit)
    let probe_forward = v(gate)
    let probe_current = i(vprobe)
    write tian_short_{$supply}v_{$resistance}_i.raw probe_return probe_forward probe_current
  end
end
.endc
.end
