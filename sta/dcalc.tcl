# usage: LIBERTY=lib.lib NETLIST=top.v REQUESTS=requests.txt sta -no_init -no_splash -exit sta/dcalc.tcl
# each line of REQUESTS is one of
#   transition PORT NS
#   load PORT PF
#   dcalc INSTANCE FROM TO max|min

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design dcalc_top

set requests [open $env(REQUESTS)]
set lines [split [read -nonewline $requests] "\n"]
close $requests

# drive and load
foreach line $lines {
  switch -- [lindex $line 0] {
    transition { set_input_transition [lindex $line 2] [get_ports [lindex $line 1]] }
    load { set_load [lindex $line 2] [get_ports [lindex $line 1]] }
    dcalc {}
    default { error "unknown request: $line" }
  }
}

# report_dcalc leaves hold checks out of -max and setup checks out of -min
foreach line $lines {
  if {[lindex $line 0] eq "dcalc"} {
    lassign $line - instance from to delay
    set label "$instance $from $to $delay"
    puts "begin dcalc $label"
    report_dcalc -from [get_pins $instance/$from] -to [get_pins $instance/$to] -$delay -digits 8
    puts "end dcalc $label"
  }
}
