primitive pair
kit sky130A
device nfet_01v8
W 4
L 0.5
fingers 2
pattern ABBA
dummies
ring ptap
