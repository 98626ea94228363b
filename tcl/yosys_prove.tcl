# reference
yosys read_verilog $::env(VESTAT_RTL)
yosys prep -flatten -top $::env(VESTAT_TOP)
yosys rename $::env(VESTAT_TOP) gold
yosys design -stash gold

# mapped netlist
# read the library without -lib, so that each cell becomes a model of its function, ff or latch group and
# not a blackbox whose outputs the solver could choose freely. a cell with an output that has no function,
# the clock gate's GCLK with its state_function, is left out, and a netlist that uses it fails the hierarchy check
yosys read_liberty -ignore_miss_func $::env(VESTAT_LIBERTY)
yosys read_verilog $::env(VESTAT_NETLIST)
yosys hierarchy -check -top $::env(VESTAT_TOP)
yosys flatten
yosys select -assert-none c:* t:$* %d
yosys rename $::env(VESTAT_TOP) gate
yosys design -stash gate

# miter
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter

# induction
# start both sides with every register at zero. a mapped flop stores the rtl value and shows its inverse on QN,
# so the two starts agree, and a flop that stored the inverse would fail the base case rather than pass
yosys sat -verify -tempinduct -prove-asserts -set-init-zero -maxsteps 8 miter
