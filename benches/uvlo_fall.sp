* uvlo_fall: VIN lowered slowly from the corner supply through the lockout, into 36 Ohm
.include ../cells/marfold.spice
.include pins.inc

* whole part from the corner supply, 1 V/ms down to 3.3 V or the supply if lower,
* then 0.2 V/ms down to 1.6 V and back up
.param rate=0.2k fast=1k bottom=1.6
.param top={min(vdd, 3.3)}
.param fall_start={3m + (vdd - top)/fast}
.param fall_end={fall_start + (top - bottom)/rate}
.param rise_end={fall_end + 0.5m + (top - bottom)/rate}
vsupply supply 0 pwl(0 0 0.1m {vdd} 3m {vdd} {fall_start} {top} {fall_end} {bottom}
+ {fall_end + 0.5m} {bottom} {rise_end} {top} {rise_end + (vdd - top)/fast} {vdd})
rsupply supply vin 0.05
renable_tie vin en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1
rload vout 0 36

.tran 2u {rise_end + (vdd - top)/fast + 0.5m}

.control
* VOUT read from 3 ms until VIN is at the bottom
run
let asserted = v(xdut.xsplit.xbias.uv) - 0.5*v(vin)
let ramp_low = 0
let locked = 0
let released = 0
meas tran ramp_low when v(supply)=1.61 fall=1
meas tran locked when asserted=0 rise=last
meas tran released when asserted=0 fall=last
if (ramp_low gt 3m) & (locked gt 3m) & (locked lt ramp_low) & (released gt ramp_low)
  meas tran vout_max_v max v(vout) from=3m to=$&ramp_low
else
  echo the part did not lock out on the fall and restart on the rise, no VOUT figure
end
.endc
.end
