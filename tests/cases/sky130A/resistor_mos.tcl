primitive resistor
kit sky130A
device nfet_01v8
W 0.35
L 70
segments 4
pattern ABBA
ring ptap
