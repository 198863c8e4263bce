two-pole loop gain, 60 dB, poles at 1 kHz and 1 MHz
.param cpole1=159.15494309189535n cpole2=159.15494309189535p
vin in 0 dc 0 ac 1
e1 n1 0 in 0 1000
r1 n1 a 1k
c1 a 0 {cpole1}
e2 b 0 a 0 1
r2 b out 1k
c2 out 0 {cpole2}
.control
set wr_singlescale
set wr_vecnames
ac dec 10 10 1g
* Split T into two gains that recombine to it exactly
let tv = (3*v(out)+1)/2
let ti = 3*v(out)+2
wrdata loop_two_pole.dat tv ti
.endc
.end
