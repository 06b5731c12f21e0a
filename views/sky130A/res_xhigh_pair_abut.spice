* res_xhigh_pair_abut: 2 x 2 array of res_xhigh_pair on its abutment box, written by delta from catalogue/sky130A/res_xhigh_pair.tcl
.subckt res_xhigh_pair_abut PA_1 MA_1 PB_1 MB_1 PA_2 MA_2 PB_2 MB_2 PA_3 MA_3 PB_3 MB_3 PA_4 MA_4 PB_4 MB_4 B
X1 PA_1 MA_1 PB_1 MB_1 B res_xhigh_pair
X2 PA_2 MA_2 PB_2 MB_2 B res_xhigh_pair
X3 PA_3 MA_3 PB_3 MB_3 B res_xhigh_pair
X4 PA_4 MA_4 PB_4 MB_4 B res_xhigh_pair
.ends res_xhigh_pair_abut
