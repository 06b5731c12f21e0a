* pmos_quad_abut: 2 x 2 array of pmos_quad on its abutment box, written by delta from catalogue/ihp-sg13g2/pmos_quad.tcl
.subckt pmos_quad_abut DA_1 DB_1 DC_1 DD_1 GA_1 GB_1 GC_1 GD_1 S_1 DA_2 DB_2 DC_2 DD_2 GA_2 GB_2 GC_2 GD_2 S_2 DA_3 DB_3 DC_3 DD_3 GA_3 GB_3 GC_3 GD_3 S_3 DA_4 DB_4 DC_4 DD_4 GA_4 GB_4 GC_4 GD_4 S_4 B
X1 DA_1 DB_1 DC_1 DD_1 GA_1 GB_1 GC_1 GD_1 S_1 B pmos_quad
X2 DA_2 DB_2 DC_2 DD_2 GA_2 GB_2 GC_2 GD_2 S_2 B pmos_quad
X3 DA_3 DB_3 DC_3 DD_3 GA_3 GB_3 GC_3 GD_3 S_3 B pmos_quad
X4 DA_4 DB_4 DC_4 DD_4 GA_4 GB_4 GC_4 GD_4 S_4 B pmos_quad
.ends pmos_quad_abut
