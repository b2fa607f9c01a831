* resistive divider on a 100 ps clock, 1990 rows against a limit of 1984
vin in 0 pulse(0 1 0 10p 10p 40p 100p)
r1 in out 1k
r2 out 0 1k
* the clock edges set every time point for any largest step from 50p to 10n
.tran 10p
+ 10n 0 121p
.meas tran peak max v(out)
.end
