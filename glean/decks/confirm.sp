* glean arc confirmation $title
.lib cornerMOSlv.lib $section
* the kit's cell file as shipped, not the flattened copy that recognition read
.include $netlist
.temp $temperature
* gear with a tight truncation bound; delays and transitions agree within 0.5 ps with 2 ps fixed steps
.option method=gear trtol=0.15 reltol=1e-4
$instances
.tran $step $stop 0 $max_step
$measures
.end
