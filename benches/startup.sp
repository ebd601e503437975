* startup: VIN ramps of 10 us and 1 ms with EN at VIN, and an EN step, at no load and 36 Ohm
.include ../cells/marfold.spice
.include pins.inc

.param rise=10u enable_tie=10k enable_drive_r=1t load=1g
vsupply supply 0 pwl(0 0 10u 0 {10u + rise} {vdd})
rsupply supply vin 0.05
* EN tied to VIN, or stepped at 1 ms from its own source
renable_tie vin en {enable_tie}
venable enable_drive 0 pwl(0 0 1m 0 1.001m {vdd})
renable enable_drive en {enable_drive_r}

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1
rload vout 0 {load}

.control
let run = 0
foreach case 1 2 3 4 5 6
  if $case eq 2
    alterparam rise = 1m
  end
  if $case eq 3
    alterparam rise = 10u
    alterparam enable_tie = 1t
    alterparam enable_drive_r = 10k
  end
  if $case eq 4
    alterparam rise = 10u
    alterparam enable_tie = 10k
    alterparam enable_drive_r = 1t
    alterparam load = 36
  end
  if $case eq 5
    alterparam rise = 1m
  end
  if $case eq 6
    alterparam rise = 10u
    alterparam enable_tie = 1t
    alterparam enable_drive_r = 10k
  end
  reset
  tran 1u 4m
  meas tran vout_peak_v max v(vout) from=0 to=4m
  write stress_{$case}.raw
end
.endc
.end
