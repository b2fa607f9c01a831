* sg13g2 inverter driven by a pwl ramp, both output edges
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
vin in 0 pwl(0 0 100p 0 150p 1.2 600p 1.2 650p 0)
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
cload out 0 10f
.tran 1p 1n
.meas tran fall when v(out)=0.6 fall=1
.meas tran rise when v(out)=0.6 rise=1
.meas tran slope trig v(out) val=0.96 fall=1 targ v(out) val=0.24 fall=1
.end
