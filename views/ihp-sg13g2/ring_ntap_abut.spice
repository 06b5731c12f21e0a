* ring_ntap_abut: 2 x 2 array of ring_ntap on its abutment box, written by delta from catalogue/ihp-sg13g2/ring_ntap.tcl
.subckt ring_ntap_abut B
X1 B ring_ntap
X2 B ring_ntap
X3 B ring_ntap
X4 B ring_ntap
.ends ring_ntap_abut
