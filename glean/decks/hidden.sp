* glean hidden energy $title
.lib cornerMOSlv.lib $section
.include $netlist
.temp $temperature
* the settings of the delay decks, so hidden and internal energy are integrated alike
.option method=gear trtol=0.15 reltol=1e-4
$instances
.tran $step $stop 0 $max_step
$measures
.end
