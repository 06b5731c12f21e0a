primitive ring
kit sky130A
ring none
width 5
height 5
