* ring_ptap_abut: 2 x 2 array of ring_ptap on its abutment box, written by delta from catalogue/sky130A/ring_ptap.tcl
.subckt ring_ptap_abut B
X1 B ring_ptap
X2 B ring_ptap
X3 B ring_ptap
X4 B ring_ptap
.ends ring_ptap_abut
