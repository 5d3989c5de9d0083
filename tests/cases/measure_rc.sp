Sine with offset into a series RC, and a cosine plus its second harmonic
* v(in) = 0.5 + sin(w t), w = 2 pi 100 MHz, into 50 ohm and 10 pF
* v(mix) = cos(w t) + 0.2 sin(2 w t + 30 deg) = cos(w t) + 0.2 cos(2 w t - 60 deg)
V1 in 0 sin(0.5 1 100meg)
R1 in out 50
C1 out 0 10p
Vcos mix m 0 sin(0 1 100meg 0 0 90)
Vsecond m 0 0 sin(0 0.2 200meg 0 0 30)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 60n
wrdata measure_rc.txt v(in) v(out) i(v1) v(mix)
.endc
.end
