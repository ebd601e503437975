* model: the limiter's sense, fold and lag resistors, copied from the core's netlist
.include @HEADER@

@RESISTORS@

* sense and fold at the threshold, lag across its usual few hundred millivolts
vsense rs 0 0.35
vfold rf 0 0.35
vlag rlag 0 0.6
vdrive rlag_end 0 0
.control
op
let r_s = -0.35/i(vsense)
let r_f = -0.35/i(vfold)
let r_lag = -0.6/i(vlag)
print r_s r_f r_lag
.endc
.end
