* rc step response with a crossing that never happens
vin in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.tran 1p 6n
.meas tran cross when v(out)=0.5 rise=1
.meas tran never when v(out)=2 rise=1
.end
