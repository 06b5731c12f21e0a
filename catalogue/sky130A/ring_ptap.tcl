primitive ring
kit sky130A
ring ptap
width 5
height 5
