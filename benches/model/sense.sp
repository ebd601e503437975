* model: pass and sense devices with VOUT and the pass gate forced, at one VIN
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/marfold.spice
.include @ROOT@/benches/pins.inc

vsupply supply 0 @VIN@
rsupply supply vin 0.05
venable enable_drive 0 3.0
renable enable_drive en 10k

* The soft-start and the fold blanking run out during the first 4.5 ms. After
* that each 1 ms window holds VOUT at one level while VSG ramps from 0.7 to 2.2 V.
xdut vin 0 vout vref ibias en fb fb gate gate marfold_split
vsg vin gate pwl(0 0.7 4.5m 0.7 4.52m 0.7 5.48m 2.2 5.5m 0.7 5.52m 0.7 6.48m 2.2 6.5m 0.7 6.52m 0.7 7.48m 2.2 7.5m 0.7
+ 7.52m 0.7 8.48m 2.2 8.5m 0.7 8.52m 0.7 9.48m 2.2 9.5m 0.7 9.52m 0.7 10.48m 2.2 10.5m 0.7 10.52m 0.7 11.48m 2.2 11.5m 0.7
+ 11.52m 0.7 12.48m 2.2 12.5m 0.7)
vforce vout 0 pwl(0 1.71 5.48m 1.71 5.5m 1.5 6.48m 1.5 6.5m 1.25 7.48m 1.25 7.5m 1.0 8.48m 1.0 8.5m 0.75 9.48m 0.75
+ 9.5m 0.5 10.48m 0.5 10.5m 0.25 11.48m 0.25 11.5m 0)

.control
tran 2u 12.5m
let current = i(vforce)
let sense = v(xdut.xcore.s1)
let fold = v(xdut.xcore.s2)
let level = v(xdut.xcore.@LEVEL@)
let threshold = v(xdut.vth)
let blank = v(xdut.blank)
let output = v(vout)
wrdata sense_@NAME@.txt current sense fold level threshold blank output
.endc
.end
