* glean leakage states $title
.lib cornerMOSlv.lib $section
.include $netlist
.temp $temperature
* gear integration, because trapezoidal steps ring in the supply current once they grow long
.option method=gear
$instances
* breakpoints put time points at the ends of both averaging windows
vmark mark 0 pwl($marks)
.tran $step $stop 0 $max_step
$measures
.end
