* rc with a long transient, about ten seconds
vin in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.tran 1p 1u
.meas tran peak max v(out)
.end
