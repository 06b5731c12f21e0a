* pmos_bank_lvt: bank on sky130A, written by delta from catalogue/sky130A/pmos_bank_lvt.tcl
.subckt pmos_bank_lvt GA GB GC SA D SB SC B
XDUM1 D B B B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.29 ps=2.58
XA1 D GA SA B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.29 ps=2.58
XB1 D GB SB B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.29 ps=2.58
XC1 D GC SC B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
XC2 D GC SC B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
XB2 D GB SB B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.29 ps=2.58
XA2 D GA SA B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.29 ps=2.58
XDUM2 D B B B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends pmos_bank_lvt
