* stand-ins for a clock gate whose GCLK carries a runt pulse at 1.2 V
* the pulse runs from 3.4 ns to 3.6 ns, after the measurement window of the test deck opens at 3.02 ns

.subckt constraint_runt_under GCLK CLK GATE VDD VSS
vrunt runt VSS pwl(0 0 3.4n 0 3.5n 0.1188 3.6n 0)
rout runt GCLK 10
.ends constraint_runt_under

.subckt constraint_runt_over GCLK CLK GATE VDD VSS
vrunt runt VSS pwl(0 0 3.4n 0 3.5n 0.1212 3.6n 0)
rout runt GCLK 10
.ends constraint_runt_over
