primitive pair
kit sky130A
device nfet_01v8
W 4
fingers 2
pattern ABBA
dummies 1
ring ptap
