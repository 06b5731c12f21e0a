primitive ring
kit ihp-sg13g2
ring ptap
width 0.475
height 5
