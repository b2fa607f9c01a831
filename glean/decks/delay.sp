* glean delay row $title
.lib cornerMOSlv.lib $section
.include $netlist
.temp $temperature
$instances
.tran $step $stop
$measures
.end
