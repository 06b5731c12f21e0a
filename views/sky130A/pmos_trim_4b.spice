* pmos_trim_4b: array on sky130A, written by delta from catalogue/sky130A/pmos_trim_4b.tcl
.subckt pmos_trim_4b G0 G1 G2 G3 S B D
XDUM1 D B B B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
X31 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X21 D G2 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X32 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X11 D G1 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X33 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X22 D G2 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X34 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X01 D G0 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X35 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X23 D G2 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X36 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X12 D G1 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X37 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X24 D G2 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X38 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDUM2 S B B B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
XDUM3 D B B B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
X39 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X25 D G2 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X310 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X13 D G1 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X311 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X26 D G2 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X312 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X02 D G0 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X313 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X27 D G2 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X314 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X14 D G1 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X315 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X28 D G2 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
X316 D G3 S B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDUM4 S B B B sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends pmos_trim_4b
