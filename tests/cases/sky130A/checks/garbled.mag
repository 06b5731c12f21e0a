magic
tech sky130A
magscale 1 2
<< nmos >>
rect 58 0 one 400
rect 216 0
<< polycont
