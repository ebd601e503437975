* uvlo: lockout thresholds of the bias block on a slow VIN ramp from 1.6 V up to the corner supply and back
.include ../cells/bias.spice

* 0.4 V/s, slow enough that a ten times slower ramp moves each threshold by under 1 mV
.param rate=0.4
.param span={(vdd - 1.6)/rate}
vlockout lockout_vin 0 pwl(0 0 0.1m 1.6 1m 1.6 {1m + span} {vdd} {2m + span} {vdd} {2m + 2*span} 1.6)

* EN tied to VIN, HOT low, lines into 100 kOhm each
rlockout_enable lockout_vin lockout_en 10k
ilockout_bias 0 lockout_ibias 2u
xlockout lockout_vin 0 lockout_ibias lockout_en 0 lockout_off lockout_offb
+ line_ota line_drv line_lim line_ss line_th bias
rline_ota line_ota 0 100k
rline_drv line_drv 0 100k
rline_lim line_lim 0 100k
rline_ss line_ss 0 100k
rline_th line_th 0 100k

* steps of at most 1 mV of the ramp
.tran 10u {2m + 2*span} 0 {1m/rate}

.control
run

* the lockout's own output, read where it crosses half of VIN
let asserted = v(xlockout.uv) - 0.5*v(lockout_vin)

* a failed meas keeps its old value, so each starts from an impossible one
let released = 0
let locked = 0
meas tran released when asserted=0 fall=last
meas tran locked when asserted=0 rise=last
if (released gt 1m) & (locked gt released)
  meas tran rise_v find v(lockout_vin) at=$&released
  meas tran fall_v find v(lockout_vin) at=$&locked
  let hysteresis_mv = (rise_v - fall_v)*1000
  print rise_v fall_v hysteresis_mv
else
  echo the lockout did not release on the rise and assert on the fall, no figures
end
.endc
.end
