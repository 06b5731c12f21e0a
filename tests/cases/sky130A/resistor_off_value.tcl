primitive resistor
kit sky130A
device res_xhigh_po_0p35
W 0.35
L 70
segments 150
pattern AB
ring ptap
