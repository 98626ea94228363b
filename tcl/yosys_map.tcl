# design
yosys read_verilog $::env(VESTAT_RTL)
yosys synth -flatten -top $::env(VESTAT_TOP)

# mapping
yosys dfflibmap -liberty $::env(VESTAT_LIBERTY)
yosys abc -liberty $::env(VESTAT_LIBERTY)
yosys opt_clean -purge

# counts and netlist
yosys tee -q -o $::env(VESTAT_STAT) stat -json
yosys write_verilog -noattr -noexpr $::env(VESTAT_NETLIST)
