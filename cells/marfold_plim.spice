* marfold_plim: marfold with a current limit that falls with dropout (power limit)

* Inner level. FBD (divider) and FB (error amplifier), and GATE (driver, pass
* and sense gates) and LIMIT (limiter output), are separate ports so that the
* loop testbenches can insert a probe between them. marfold joins each pair.
.subckt marfold_plim_split VIN GND VOUT VREF IBIAS EN FBD FB GATE LIMIT

* bias, enable, UVLO and the off signal
xbias VIN GND IBIAS EN HOT OFF OFFB IB_OTA IB_DRV IB_LIM IB_SS IB_TH bias

* reference taps and soft-start
* The soft-start clamp reads FB on the error amplifier's side. Its leakage at
* 125 C is a second, positive path from FB to VOUT, and a loop probe must see
* both paths.
xrefdiv VIN GND VREF OFF FB SS VTRIP VREL VTH VTB IB_SS BLANK refdiv

* thermal shutdown, biased from EN alone
xthermal VIN GND VTRIP VREL HOT IB_TH thermal

* core with the power-limit limiter
xcore VIN GND VOUT FB SS GATE LIMIT IB_OTA IB_DRV IB_LIM VTH VTB OFF OFFB BLANK ldo_core_plim

* pass array, schematic with estimated wire loads
xpass VIN_PASS GATE_PASS VOUT_PASS pass
* VIN bus across a 4 mm array, about 40 squares of stacked metal
rvin_bus VIN VIN_PASS 0.02
* VOUT bus to the pin, same estimate
rvout_bus VOUT_PASS VOUT 0.02
* gate line along the array fingers and its capacitance to the substrate
rgate_line GATE GATE_PASS 20
cgate_line GATE_PASS GND 1p
* sense line from the pin to the core, and its capacitance
cvout_line VOUT GND 0.5p

* feedback divider, sensed at the pin
xdivider VOUT GND FBD divider

.ends marfold_plim_split

* Top level
.subckt marfold_plim VIN GND VOUT VREF IBIAS EN
xsplit VIN GND VOUT VREF IBIAS EN FB FB GATE GATE marfold_plim_split
.ends marfold_plim
