* tolerances that no time step can meet
vin in 0 pulse(0 1 1n 1p 1p 1n 2n)
r1 in out 1k
c1 out 0 1p
.options reltol=1e-14 abstol=1e-30 vntol=1e-30 chgtol=1e-40 itl4=1
.tran 1p 3n
.meas tran peak max v(out)
.end
