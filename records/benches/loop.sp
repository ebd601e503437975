* loop: regulation loop gain by Tian's probe at FB, 50 mA, ESR 20 mOhm and 0.5 Ohm
.include ../../cells/marfold.spice
.include ../../benches/pins.inc

.param esr=0.02
vsupply supply 0 {vdd}
rsupply supply vin 0.05
venable enable_drive 0 3.0
renable enable_drive en 10k

* probe: divider output FBD returns, the error amplifier's FB goes forward
xdut vin 0 vout vref ibias en fbd fb gate gate marfold_split
vprobe fb fbd dc 0 ac 1
iprobe 0 fbd dc 0 ac 0

cout vout out_esr 1u
resr out_esr 0 {esr}
rload vout 0 36

.control
* Newton alone does not always find the operating point, so the fallback is a
* 6 ms start-up, long enough for the soft-start.
optran 1 1 1 10u 6m 0
set filetype=binary
foreach resistance 0.02 0.5
  alterparam esr = $resistance
  reset
  ac dec 20 1m 1g
  let probe_return = v(fbd)
  let probe_forward = v(fb)
  let probe_current = i(vprobe)
  write tian_50m_{$resistance}_v.raw probe_return probe_forward probe_current
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1m 1g
  let probe_return = v(fbd)
  let probe_forward = v(fb)
  let probe_current = i(vprobe)
  write tian_50m_{$resistance}_i.raw probe_return probe_forward probe_current
end
.endc
.end
