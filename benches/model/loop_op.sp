* model: operating point of the closed regulation loop at one load
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/marfold.spice
.include @ROOT@/benches/pins.inc

vsupply supply 0 @VIN@
rsupply supply vin 0.05
venable enable_drive 0 3.0
renable enable_drive en 10k

xdut vin 0 vout vref ibias en fb fb gate gate marfold_split
cout vout out_esr 1u
resr out_esr 0 @ESR@
rload vout 0 @LOAD@

.control
* Newton alone does not find the operating point at light load and the cold
* corner, so the fallback is a 6 ms start-up, long enough for the soft-start.
optran 1 1 1 10u 6m 0
op
write op_@NAME@.raw all
.endc
.end
