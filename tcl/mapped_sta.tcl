# design
read_liberty $env(VESTAT_LIBERTY)
read_verilog $env(VESTAT_NETLIST)
link_design $env(VESTAT_TOP)
read_sdc $env(VESTAT_SDC)

# reports
puts "vestat begin setup"
check_setup -verbose
puts "vestat end setup"
puts "vestat begin checks"
report_checks -path_delay min_max -digits 3
puts "vestat end checks"
