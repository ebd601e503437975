* ldo_core: error amplifier, gate driver, current limiter and sense mirrors (the drawn core)
.subckt ldo_core VIN GND VOUT FB SS GATE LIMIT IB_OTA IB_DRV IB_LIM VTH VTB OFF OFFB BLANK

* error amplifier: soft-start reference against FB
xota VIN GND SS FB DRIVE IB_OTA ota

* NMOS stage into the diode PMOS on GATE
xdriver VIN GND DRIVE GATE IB_DRV OFF OFFB driver

* sense mirrors on GATE, drains held at VOUT
xsense VIN GND GATE VOUT S1 S2 PBIAS sense

* two-mirror foldback limiter, sources into GATE through LIMIT
* Its threshold VTH is a tap of VREF, lowered by shorting VTB.
xlimiter VIN GND VOUT S1 S2 LIMIT IB_LIM VTH VTB BLANK PBIAS OFF limiter

.ends ldo_core
