* model: the limiter's sense, fold and lag resistors, copied from the core's netlist
.include @HEADER@

@RESISTORS@

vsense s1 0 0.6
vfold s2 0 0.6
vlag xota_lag 0 0.6
vdrive drive 0 0
.control
op
let r_s = -0.6/i(vsense)
let r_f = -0.6/i(vfold)
let r_lag = -0.6/i(vlag)
print r_s r_f r_lag
.endc
.end
