# Map the chain onto one library with the techmap alone
# ABC removes buffers and refuses a library of one cell class, such as inv_2 alone.
yosys -import

read_verilog $::env(DESIGN)
techmap {*}$::env(SUPPLY_DEFINES) -map $::env(SUPPLY)
opt_clean -purge

# every cell must now be one of the library's own
read_liberty -lib $::env(LIBERTY)
hierarchy -check -top $::env(TOP)
stat
write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST).v
write_json $::env(NETLIST).json
