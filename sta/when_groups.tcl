# usage: LIBERTY=tests/cases/when_split_only.lib sta -no_init -no_splash -exit sta/when_groups.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(NETLIST)]} {
  set netlist $env(NETLIST)
} else {
  set netlist [file join $root tests cases when_split_top.v]
}

read_liberty $env(LIBERTY)
read_verilog $netlist
link_design when_split_top

# off the grid in slew and in load
set transition 0.48
set load_q 0.006
set load_q_n 0.043
set_input_transition $transition [get_ports RESET_B]
set_load $load_q [get_ports Q]
set_load $load_q_n [get_ports Q_N]
puts "point transition $transition load Q $load_q load Q_N $load_q_n"

# preset and clear arcs are left out of path searches unless this is set
set sta_preset_clear_arcs_enabled 1

foreach pin {Q Q_N} {
  puts "begin dcalc $pin"
  report_dcalc -from [get_pins u0/RESET_B] -to [get_pins u0/$pin] -digits 6
  puts "end dcalc $pin"
  foreach delay {max min} {
    puts "begin checks $pin $delay"
    report_checks -from [get_ports RESET_B] -to [get_ports $pin] -path_delay $delay \
      -unconstrained -fields {slew capacitance} -digits 6
    puts "end checks $pin $delay"
  }
}
