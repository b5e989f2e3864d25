# Map the chain onto one library with the techmap alone
# ABC removes buffers and refuses a library of one cell class, such as inv_2 alone.
yosys -import

read_verilog $::env(DESIGN)
techmap {*}$::env(SUPPLY_DEFINES) -map $::env(SUPPLY)
opt_clean -purge

source [file join [file dirname [info script]] write_mapped.tcl]
