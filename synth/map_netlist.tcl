# A design written in the kit's cells: flatten its own modules and check it against one library.
# There is no opt_clean, which would remove the fan-out gates whose outputs drive nothing.
yosys -import

read_verilog $::env(DESIGN)
hierarchy -top $::env(TOP)
flatten -noscopeinfo

source [file join [file dirname [info script]] write_mapped.tcl]
