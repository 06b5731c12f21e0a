primitive ring
kit ihp-sg13g2
ring ptap
width 5
height 5
