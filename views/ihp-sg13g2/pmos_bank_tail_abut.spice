* pmos_bank_tail_abut: 2 x 2 array of pmos_bank_tail on its abutment box, written by delta from catalogue/ihp-sg13g2/pmos_bank_tail.tcl
.subckt pmos_bank_tail_abut G_1 S_1 DB_1 DC_1 DD_1 G_2 S_2 DB_2 DC_2 DD_2 G_3 S_3 DB_3 DC_3 DD_3 G_4 S_4 DB_4 DC_4 DD_4 B
X1 G_1 S_1 DB_1 DC_1 DD_1 B pmos_bank_tail
X2 G_2 S_2 DB_2 DC_2 DD_2 B pmos_bank_tail
X3 G_3 S_3 DB_3 DC_3 DD_3 B pmos_bank_tail
X4 G_4 S_4 DB_4 DC_4 DD_4 B pmos_bank_tail
.ends pmos_bank_tail_abut
