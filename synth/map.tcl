# Map a small design onto one Liberty cell
#
# Environment: MAP_DESIGN, MAP_TOP, MAP_LIBERTY, MAP_TECHMAP (empty for
# dfflibmap) and MAP_NETLIST, the mapped Verilog written at the end.
yosys -import

# Design
read_verilog $::env(MAP_DESIGN)
synth -top $::env(MAP_TOP) -flatten

# Storage cells
if {$::env(MAP_TECHMAP) eq ""} {
    dfflibmap -liberty $::env(MAP_LIBERTY)
} else {
    read_liberty -lib $::env(MAP_LIBERTY)
    techmap -map $::env(MAP_TECHMAP)
}
opt_clean

# Mapped netlist
stat
write_verilog -noattr -noexpr $::env(MAP_NETLIST)
