* glean pin capacitance $title
.lib cornerMOSlv.lib $section
.include $netlist
.temp $temperature
$instances
.tran $step $stop
$measures
.end
