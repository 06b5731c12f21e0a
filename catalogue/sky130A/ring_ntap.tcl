primitive ring
kit sky130A
ring ntap
width 5
height 5
