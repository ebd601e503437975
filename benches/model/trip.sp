* model: the cap comparator's trip point, with S1 and CAPG forced, at one VIN
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/marfold.spice
.include @ROOT@/benches/pins.inc

vsupply supply 0 @VIN@
rsupply supply vin 0.05
venable enable_drive 0 3.0
renable enable_drive en 10k

* Pass off and VOUT at the onset level. The sources on S1 and CAPG reach into the core
* by their flattened names. CAPG is held at @HOLD@ V, where the output device starts to
* source, and S1 ramps once the soft-start and the blanking have run out.
xdut vin 0 vout vref ibias en fb fb gate gate marfold_split
vsg vin gate 0.7
vforce vout 0 1.71
vsense xdut.xcore.s1 0 pwl(0 0 4.5m 0 4.52m 0.1 5.5m 0.5)
vhold xdut.xcore.@CAPG@ 0 @HOLD@

.control
tran 2u 5.5m
let balance = i(vhold)
meas tran trip find v(xdut.xcore.s1) when balance=0 cross=last
meas tran threshold find v(xdut.vth) at=5.5m
meas tran blank find v(xdut.blank) at=5.5m
let trip_v = trip
let threshold_v = threshold
let blank_v = blank
print trip_v threshold_v blank_v
.endc
.end
