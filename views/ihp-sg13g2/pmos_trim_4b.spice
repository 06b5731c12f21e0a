* pmos_trim_4b: array on ihp-sg13g2, written by delta from catalogue/ihp-sg13g2/pmos_trim_4b.tcl
.subckt pmos_trim_4b G0 G1 G2 G3 S B D
XDUM1 D B B B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.38p pd=1.38u ps=2.76u
X31 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X21 D G2 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X32 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X11 D G1 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X33 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X22 D G2 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X34 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X01 D G0 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X35 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X23 D G2 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X36 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X12 D G1 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X37 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X24 D G2 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X38 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XDUM2 S B B B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.38p pd=1.38u ps=2.76u
XDUM3 D B B B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.38p pd=1.38u ps=2.76u
X39 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X25 D G2 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X310 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X13 D G1 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X311 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X26 D G2 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X312 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X02 D G0 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X313 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X27 D G2 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X314 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X14 D G1 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X315 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X28 D G2 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X316 D G3 S B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XDUM4 S B B B sg13_lv_pmos w=1u l=1u ad=0.19p as=0.38p pd=1.38u ps=2.76u
.ends pmos_trim_4b
