* sg13g2 inverter, falling output
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 100p 50p 50p 1n 2n)
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
cload out 0 10f
.tran 1p 1n
.meas tran fall when v(out)=0.6 fall=1
.end
