# The tt corner of the ASAP7 specification
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
