* transistor of an unknown model
vdd vdd 0 1.2
m1 out vdd 0 0 nokit_nmos w=1u l=0.13u
r1 vdd out 10k
.tran 1p 100p
.meas tran level max v(out)
.end
