# A design written in the kit's cells and the fan-out gates: flatten them and check the design
# against one library.
# There is no opt_clean, which would remove the fan-out gates whose outputs drive nothing.
yosys -import

read_verilog $::env(DESIGN)
read_verilog [file join [file dirname [info script]] fanout_gates.v]
hierarchy -top $::env(TOP)
flatten -noscopeinfo

source [file join [file dirname [info script]] write_mapped.tcl]
