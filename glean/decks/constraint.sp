* glean constraint $title
.lib cornerMOSlv.lib $section
.include $netlist
.temp $temperature
* gear with a tight truncation bound: delays within 0.5 ps and transitions within 1.2 ps of 1 ps largest steps
.option method=gear trtol=0.15 reltol=1e-4
$instances
.tran $step $stop 0 $max_step
$measures
.end
