dropout curve, knee at 2.1 V, 1.5 V/V below it
vin vin 0 dc 3.3
bout out 0 v = v(vin) > 2.1 ? 1.8+0.004*(v(vin)-3.3) : 1.7952-1.5*(2.1-v(vin))
.control
set wr_singlescale
set wr_vecnames
dc vin 3.3 1.5 -10m
let vout = v(out)
wrdata dropout_knee.dat vout
.endc
.end
