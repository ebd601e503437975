* model: regulation loop blocks at one load, loop opened for AC at FB
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/marfold.spice
.include @ROOT@/benches/pins.inc
.include nodeset_@NAME@.inc

vsupply supply 0 @VIN@
rsupply supply vin 0.05
venable enable_drive 0 3.0
renable enable_drive en 10k

* 1 GH closes the loop at DC only, and the 1 F capacitor drives FB for AC. The
* operating point is started from the closed loop's, since a transient start
* cannot settle through the inductor.
xdut vin 0 vout vref ibias en fbd fb gate gate marfold_split
lbreak fbd fb 1g
cinject fb inject 1
vinject inject 0 dc 0 ac 1
cout vout out_esr 1u
resr out_esr 0 @ESR@
rload vout 0 @LOAD@

.control
set filetype=binary
ac dec 10 1 100meg
let forward = v(fb)
let returned = v(fbd)
let drive = v(xdut.xcore.drive)
let gate = v(gate)
let output = v(vout)
write blocks_@NAME@.raw forward returned drive gate output

* The error amplifier's own noise, referred to FB. Noise after DRIVE does not
* reach DRIVE with the loop open.
noise v(xdut.xcore.drive) vinject dec 10 10 100k
setplot previous
write noise_@NAME@.raw inoise_spectrum
.endc
.end
