magic
tech sky130A
magscale 1 2
timestamp 0
use nmos_abba x1
timestamp 0
transform 1 0 0 0 1 0
box -126 -373 1132 773
<< end >>
