# Map the slice onto one library with ABC
yosys -import

read_verilog $::env(DESIGN)
synth -flatten -top $::env(TOP)

# ABC needs an inverter and a buffer, so the mapping library carries stand-ins for missing ones
abc -liberty $::env(MAPPING_LIBERTY)
techmap {*}$::env(SUPPLY_DEFINES) -map $::env(SUPPLY)
opt_clean -purge

source [file join [file dirname [info script]] write_mapped.tcl]
