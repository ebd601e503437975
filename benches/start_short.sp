* start_short: EN rises into a hard output short at the corner supply, 5.5 and 3.0 V
.include ../cells/marfold.spice
.include pins.inc

.param supply_level={vdd}
vsupply supply 0 {supply_level}
rsupply supply vin 0.05
venable enable_drive 0 pwl(0 0 20u 0 21u 3.0)
renable enable_drive en 10k

xdut vin 0 vout vref ibias en marfold
cout vout out_esr 1u
resr out_esr 0 0.1

* 10 mOhm on the pin before EN rises
vammeter vout short 0
rshort short 0 0.01

.save i(vammeter) i(vsupply) v(xdut.xsplit.blank) v(vin)

.control
* The fold is blanked for at most 4 ms after EN rises, so the current is read from 4.2 to 4.5 ms.
let corner_vin = @vsupply[dc]
foreach value 0 5.5 3.0
  let wanted = 1
  if $value gt 0
    if abs($value - corner_vin) lt 0.01
      let wanted = 0
    else
      alterparam supply_level = $value
      reset
    end
  end
  if wanted gt 0
    tran 1u 4.52m
    meas tran shorted avg i(vammeter) from=4.22m to=4.52m
    let isc_ma = shorted*1000
    print isc_ma

    * largest supply current over the whole start, and how long it stays over 150 mA
    let supply_ma = -i(vsupply)*1000
    meas tran peak_ma max supply_ma from=0 to=4.52m
    let above = supply_ma gt 150
    let last_above = vecmax(time*above)
    let first_above = vecmin(time*above + (1 - above))
    let over_ms = 0
    if last_above > 0
      let over_ms = (last_above - first_above)*1000
    end
    print peak_ma over_ms

    * current while blanked and the end of the blanking, which no row judges
    meas tran blanked avg i(vammeter) from=1.02m to=1.52m
    let blanked_ma = blanked*1000
    let half = v(vin)[0]/2
    meas tran released when v(xdut.xsplit.blank)=$&half fall=1
    let blank_end_ms = (released - 20u)*1000
    print blanked_ma blank_end_ms

    unlet shorted
    unlet isc_ma
    unlet peak_ma
    unlet above
    unlet last_above
    unlet first_above
    unlet over_ms
    unlet blanked
    unlet blanked_ma
    unlet released
    unlet blank_end_ms
    destroy all
  end
end
.endc
.end
