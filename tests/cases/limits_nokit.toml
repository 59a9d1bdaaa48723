# Test input: a limits file naming the kit nokit, which this machine does not have.
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
