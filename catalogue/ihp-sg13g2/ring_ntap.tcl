primitive ring
kit ihp-sg13g2
ring ntap
width 5
height 5
