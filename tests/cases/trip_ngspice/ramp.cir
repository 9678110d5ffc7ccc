* comparator stand-in: trip at +1.30 mV at 27 C and -0.70 mV at 85 C, lag from an rc on the output
vd vdiff 0 pwl(0 -5m 1u 5m 2u -5m)
bc raw 0 v = 0.6 * (1 + tanh((v(vdiff) - 1.3m + (temper - 27) * 2m / 58) / 0.05m))
rl raw out 20k
cl out 0 1p
.control
tran 5n 2u 0 5n
set wr_singlescale
set wr_vecnames
wrdata trip_0.8.txt v(vdiff) v(out)
option temp=85
tran 5n 2u 0 5n
wrdata trip_0.8_far.txt v(vdiff) v(out)
.endc
.end
