* a deck with a card that has no model
V1 a 0 1.8
R1 a b 1k
Q1 a b 0 nomodel
.op
.end
