* marfold bias, enable, undervoltage lockout and off signal
.subckt bias VIN GND IBIAS EN HOT OFF OFFB IB_OTA IB_DRV IB_LIM IB_SS IB_TH

* IBIAS input, self-biased cascode
* The pin must always sink its 2 uA, so this branch is never switched off.
* 2 uA x 200 kOhm puts the cascode gates 0.4 V above the mirror gates
xrn IBIAS nbot GND sky130_fd_pr__res_high_po_0p35 l=200
* same L as the hop cascode, so both mirror units see the same VDS
xnbc nbot IBIAS nbx GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
* two 1 uA units, long L against VDS error
xnb nbx nbot GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* housekeeping bias
* 0.5 uA, always on, for the enable and lockout pull-ups
xnh ph nbot GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph ph ph VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable comparator
* EN trips where its NMOS sinks the pull-up current (0.88 V rising at tt).
* Half of the pull-up is dropped once enabled, which gives 40 to 75 mV of hysteresis.
* 0.25 uA pull-up
xpe1 enx ph VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.25 uA extra pull-up while disabled
xpe2 enh ph VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpes enx enon enh VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Once xpes opens, enh sits at VIN on a current source, and the end of the enon
* edge would couple it above VIN.
xcenh enh VIN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* W/L centres the threshold in 0.6 to 1.1 V over corners
xne encas enslow GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Gate at VIN. enx is held only by the 0.5 uA pull-up, and without the cascode the
* EN edge, coupled through xne, lifts it above VIN. Minimum size, because the charge
* of its own channel forming is drawn from enx. encas floats while xne is off, so
* it has its own capacitor. It goes to VIN, because the pull-up would need 10 us
* to charge it from ground and EN would read high during a fast VIN ramp.
xnec enx VIN encas GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcencas encas VIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* EN filter, about 1 us
xren EN enslow GND sky130_fd_pr__res_high_po_0p35 l=500
xcen enslow GND sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* enable logic
* Every logic stage drives its net through 100 kOhm into 10 pF, so the nets move in
* about 1 us. With sharp edges the gate coupling of the next stage kicks a weakly
* held neighbour beyond a rail. Each capacitor goes to the rail its net sits on while
* running, so a dip of VIN at a load step cannot open a gap wider than VIN.
* L 2 limits crowbar current while EN sits near its threshold
xpi1 enonraw enx VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 enonraw enx GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrenon enonraw enon GND sky130_fd_pr__res_high_po_0p35 l=100
xcenon enon VIN sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xpi2 enoffraw enon VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 enoffraw enon GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrenoff enoffraw enoff GND sky130_fd_pr__res_high_po_0p35 l=100
xcenoff enoff GND sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* undervoltage lockout
* The divider is cut while disabled, so its tap reads 0 V and the lockout is asserted.
xpus utop enoff VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4.5 MOhm, 1.1 uA at 5 V
xru1 utop utap GND sky130_fd_pr__res_high_po_0p35 l=1700
* holds utop at ground while xpus turns on, whose forming channel draws on it
xcutop utop GND sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xru2 utap umid GND sky130_fd_pr__res_high_po_0p35 l=2200
* about 2 us, so xnu turns on slowly
xcutap utap GND sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* shorted while under voltage, sets about 0.23 V of hysteresis
xru3 umid GND GND sky130_fd_pr__res_high_po_0p35 l=650
xnus umid uv GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.25 uA pull-up
xpu uvx ph VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The NMOS VGS is the lockout reference. At 0.25 uA this W/L sits near its zero-TC point
* (about 1.3 V), so the threshold moves with process only, not with temperature.
xnu ucas utap GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Cascode with its gate at VIN, as for EN. The long xnu channel forms as utap rises,
* and part of its charge would otherwise be drawn from uvx and lift it above VIN.
xnuc uvx VIN ucas GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* to VIN for the same reason as encas
xcucas ucas VIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* To VIN, unlike the rule above, so uvx follows a fast VIN ramp and the lockout
* holds from the first volt.
xcuvx uvx VIN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xpi3 vinokraw uvx VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 vinokraw uvx GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvinok vinokraw vinok GND sky130_fd_pr__res_high_po_0p35 l=100
xcvinok vinok VIN sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xpi4 uvraw vinok VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni4 uvraw vinok GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xruv uvraw uv GND sky130_fd_pr__res_high_po_0p35 l=100
xcuv uv GND sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* off logic, OFFB = nor(enoff, uv, HOT)
xpr1 run1 enoff VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr2 run2 uv run1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr3 runpull HOT run2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Release is slow (about 50 us) and assertion fast. The thermal comparator reads hot
* while its bias comes up, and OFF must still be asserted when it does. A glitch of
* OFF after the lines have started cuts IB_DRV at once and kicks the driver's source
* node below ground.
xrrun runpull OFFB GND sky130_fd_pr__res_high_po_0p35 l=5000
* runpull's 2 pF dates from the second attempt and was not tried without
xcrunpull runpull VIN sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xnr1 OFFB enoff GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr2 OFFB uv GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr3 OFFB HOT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 pF with xrrun sets the 50 us release, and to VIN it holds OFFB against the core's tracks
xcrun OFFB VIN sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* OFF buffer
* OFFB is the slow node itself, without a buffer, so the pass gate's off pull-up fades
* over the release instead of opening on a sharp edge. Through its overlap that edge
* lifted GATE 0.6 mV above VIN (extracted core, ff_cold).
xpo1 OFF OFFB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno1 OFF OFFB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* to GND, the rail OFF rests on while running. It slows OFF's edges into the core's
* switches and was not tried without.
xcoff OFF GND sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* mirror hop
* Always on. While disabled its 1 uA flows from xpmo through xrp, and the lines are
* held off at the PMOS gates alone. Switching this gate left it floating between
* break and make, and the enable edges kicked it below ground.
* one reference unit, 1 uA
xnm nmx nbot GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmc pcas IBIAS nmx GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference, self-biased cascode
* 1 uA x 300 kOhm puts the cascode gates 0.3 V below the mirror gates, which keeps the lines within 5% down to VIN 2.0 V
xrp pbias pcas GND sky130_fd_pr__res_high_po_0p35 l=300
* Every PMOS cascode is L 8. At L 2 and -40 C, impact ionization at 4 V adds up to 20% to the line currents.
xpmc pbias pcas pmx VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 uA unit, wide for a low VSG at VIN 2.0 V
xpm pmx pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds every line off while disabled
xpmo pbias enon VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 pF slews the mirror gates at about 0.05 V/us when enabled. A fast swing forms
* the cascode channels at once, and the part of that charge drawn through the
* drains pulls the idle lines below ground.
xcpb pbias VIN sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* so the cascode gates slew with the mirror gates
xcpc pcas VIN sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* line capacitors
* IB_LIM, IB_SS and IB_TH rest at a few tens of mV on a diode at zero current while
* disabled. 2 pF keeps the turn-on kick from taking them below ground. Floors like
* IB_OTA's in their place cost the thermal trip 3.3 C at ff (hysteresis 17.2 C), and
* on IB_TH alone HOT dipped 0.6 mV below ground (extracted core, ff_cold).
xclim_line IB_LIM GND sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcss_line IB_SS GND sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcth_line IB_TH GND sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* IB_OTA, 2 uA
xpota ota1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xcota IB_OTA pcas ota1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
* The floor keeps the error amplifier's tail from floating. Without it the tail node rose
* to about 1.2 V while disabled and fell within half a microsecond when the line came up,
* which took the degeneration nodes about 2 mV below ground (extracted core, ff_cold).
* W 0.5, L 20 is a twentieth of the housekeeping diode, about 1% of IB_OTA.
xpota_floor IB_OTA ph VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* IB_DRV, 2 uA, off while OFF
xpdrv drv1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xcdrv drv2 pcas drv1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xsdrv IB_DRV OFF drv2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drv2 floats near VIN while OFF, and the cascode coupled it above VIN as the gates moved
xcdrv2 drv2 VIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* IB_LIM, 1 uA
xplim lim1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclim IB_LIM pcas lim1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB_SS, 1 uA
xpss ss1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcss IB_SS pcas ss1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB_TH, 1 uA
* Follows EN alone, so a thermal trip never removes the sensor's bias.
xpth th1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcth IB_TH pcas th1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias
