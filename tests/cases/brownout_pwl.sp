brownout waveforms, a 150 mV overshoot on the return that falls back in 1 us
vsupply supply 0 pwl(0 3.3 10u 3.3 12.6u 2.0 20u 2.0 22.6u 3.3 40u 3.3)
vout out 0 pwl(0 1.8 10u 1.8 12.6u 1.6 20u 1.6 20.5u 1.95 21.5u 1.8 40u 1.8)
.control
set wr_singlescale
set wr_vecnames
tran 0.2u 40u 0 0.2u
let supply = v(supply)
let vout = v(out)
wrdata brownout_pwl.dat supply vout
.endc
.end
