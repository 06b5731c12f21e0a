primitive ring
kit ihp-sg13g2
ring ptap
width 0.48
height 0.48
