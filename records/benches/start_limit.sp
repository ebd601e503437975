* start_limit: largest constant-current load that EN starts into, VIN 3.0 and 5.5 V
.include ../../cells/marfold.spice
.include ../../benches/pins.inc

.param supply_level=3.0 load_current=50m
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1

* a logic or sensor domain that holds its current down to 50 mV, present before EN rises
bload vout 0 i = {load_current} * min(1, max(v(vout), 0)/50m)

.save v(vout)

.control
* Bisection between 50 and 150 mA. The first run is at 50 mA itself, so that
* the answer is always a current that was simulated. A start is good when VOUT
* is within 1.746 to 1.854 V 3 ms after EN rises, as in start_load.
set wr_singlescale
set wr_vecnames
let supplies = vector(2)
let largest = vector(2)
let found = 0
foreach supply 3.0 5.5
  let good = 0
  let lowest = 50m
  let highest = 150m
  let current = 50m
  let step = 0
  while step < 8
    alterparam supply_level = $supply
    alterparam load_current = $&current
    reset
    tran 1u 3.04m
    meas tran vout_end avg v(vout) from=3.0m to=3.04m
    if (vout_end ge 1.746) & (vout_end le 1.854)
      let lowest = current
      let good = 1
      echo $&current A at $supply V gives VOUT $&vout_end V and starts
    else
      let highest = current
      echo $&current A at $supply V gives VOUT $&vout_end V and does not start
    end
    destroy all

    if good eq 0
      break
    end
    let current = (lowest + highest)/2
    let step = step + 1
  end

  if good gt 0
    let supplies[found] = $supply
    let largest[found] = lowest*1000
    let found = found + 1
    if $supply eq 3.0
      let max_ma_3v0 = lowest*1000
      print max_ma_3v0
    else
      let max_ma_5v5 = lowest*1000
      print max_ma_5v5
    end
  else
    echo no start at $supply V even at 50 mA
  end
end

if found eq 2
  setplot new
  let vin_v = supplies
  let largest_ma = largest
  setscale vin_v
  wrdata start_limit.txt largest_ma
end
.endc
.end
