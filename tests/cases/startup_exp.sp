start-up waveforms, 150 mV overshoot decaying in 5 us, bias settling in 3 us
* Force a time point at the end of the ramp, where the peak is
vbreak brk 0 pwl(0 0 10u 1 100u 1)
bout out 0 v = time < 10u ? 1.95*time/10u : 1.8+0.15*exp(-(time-10u)/5u)
bres nres 0 v = time < 2u ? 0 : 0.6*(1-exp(-(time-2u)/3u))
.control
set wr_singlescale
set wr_vecnames
tran 0.5u 100u 0 0.5u
let vout = v(out)
let vnres = v(nres)
wrdata startup_exp.dat vout vnres
.endc
.end
