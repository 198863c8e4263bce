load-step waveform, 120 mV dip at the rise edge, 85 mV peak at the fall edge
vout out 0 pwl(0 1.795 10u 1.795 10.3u 1.675 11u 1.825 12u 1.790 30u 1.790 30.3u 1.880 31u 1.755 32u 1.795 50u 1.795)
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 50u 0 0.25u
let vout = v(out)
wrdata load_step_pwl.dat vout
.endc
.end
