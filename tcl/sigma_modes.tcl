# design
read_liberty $env(VESTAT_LIBERTY)
read_verilog $env(VESTAT_NETLIST)
link_design two_flops
read_sdc $env(VESTAT_SDC)

# statistical mode
source [file join [file dirname [info script]] pocv_mode.tcl]

# reports
proc section {name command} {
  puts "vestat begin $name"
  uplevel 1 $command
  puts "vestat end $name"
}

section setup_path {report_checks -path_delay max -from r1/CLK -to r2/D -fields {slew} -digits 3}
section hold_path {report_checks -path_delay min -from r1/CLK -to r2/D -fields {slew} -digits 3}
section setup_arcs {report_dcalc -max -from r2/CLK -to r2/D -digits 3}
section hold_arcs {report_dcalc -min -from r2/CLK -to r2/D -digits 3}
section launch_arcs {report_dcalc -max -from r1/CLK -to r1/QN -digits 3}
