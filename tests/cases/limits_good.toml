# two corners for the reader's tests
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "x"
