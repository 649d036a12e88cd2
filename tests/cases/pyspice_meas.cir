* rc step with two measurements
v1 in 0 pwl(0 0 1n 0 1.1n 1.2)
r1 in out 1k
c1 out 0 100f
.tran 1p 2n
.meas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
.meas tran slew trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1
.end
