# Specification whose corner names a process that cornerMOSlv.lib lacks
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "xx"
process = "xx"
vdd = 1.2
temp = 25
