* model library that does not exist
.lib nokit_models.lib mos_tt
vin in 0 1
r1 in 0 1k
.tran 1p 10p
.meas tran level max v(in)
.end
