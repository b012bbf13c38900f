# Timed path from the first storage cell to the second cell's data pin
#
# Environment, times in ns and capacitances in pF:
#   PATHS_LIBERTY, PATHS_NETLIST, PATHS_TOP   library, mapped netlist, module
#   PATHS_CLOCKS, PATHS_INPUTS, PATHS_OUTPUTS clock, data and output ports
#   PATHS_PERIOD                              clock period
#   PATHS_CLOCK_SLEW, PATHS_DATA_SLEW         input transitions
#   PATHS_LOAD                                load on each output port
#   PATHS_FIRST_NET, PATHS_EXTRA_LOAD         first cell's output net and its load beyond the next pin
#   PATHS_LAUNCH, PATHS_CAPTURE               first cell's clock pin, second cell's data pin

# Design
read_liberty $::env(PATHS_LIBERTY)
read_verilog $::env(PATHS_NETLIST)
link_design $::env(PATHS_TOP)

# Fix the units of commands and reports, so that a library that names a wrong unit is timed wrongly
set_cmd_units -time ns -capacitance pF

# Clock, input transitions and loads
create_clock -name clock -period $::env(PATHS_PERIOD) [get_ports $::env(PATHS_CLOCKS)]
set_clock_transition $::env(PATHS_CLOCK_SLEW) [get_clocks clock]
set_input_transition $::env(PATHS_DATA_SLEW) [get_ports $::env(PATHS_INPUTS)]
set_input_delay 0 -clock clock [get_ports $::env(PATHS_INPUTS)]
set_load $::env(PATHS_LOAD) [get_ports $::env(PATHS_OUTPUTS)]
set_load $::env(PATHS_EXTRA_LOAD) [get_nets $::env(PATHS_FIRST_NET)]

# Rising and falling arrival at the second cell's data pin
foreach edge {rise fall} {
    puts "@paths $edge"
    report_checks -path_delay max -from [get_pins $::env(PATHS_LAUNCH)] -${edge}_to [get_pins $::env(PATHS_CAPTURE)] \
        -format full -fields {cap slew} -digits 5
}
puts "@paths end"
