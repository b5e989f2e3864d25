# Map the slice onto one library with ABC
yosys -import

read_verilog $::env(DESIGN)
synth -flatten -top $::env(TOP)

# ABC needs an inverter and a buffer, so the mapping library carries stand-ins for missing ones
abc -liberty $::env(MAPPING_LIBERTY)
techmap {*}$::env(SUPPLY_DEFINES) -map $::env(SUPPLY)
opt_clean -purge

# every cell must now be one of the library's own
read_liberty -lib $::env(LIBERTY)
hierarchy -check -top $::env(TOP)
stat
write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST).v
write_json $::env(NETLIST).json
