# Check that every cell is now one of the library's own, then write the mapped netlist
read_liberty -lib $::env(LIBERTY)
hierarchy -check -top $::env(TOP)
stat
write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST).v
write_json $::env(NETLIST).json
