primitive resistor
kit sky130A
device res_xhigh_po_0p35
W 0.35
L 30
segments 3
pattern AB
ring ptap
