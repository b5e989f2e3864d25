# Specification with a skewed corner and a corner at a temperature the kit ships no Liberty for
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 25

[[corner]]
name = "tt27"
process = "tt"
vdd = 1.2
temp = 27
