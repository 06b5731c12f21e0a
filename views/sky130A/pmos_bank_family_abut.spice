* pmos_bank_family_abut: 2 x 2 array of pmos_bank_family on its abutment box, written by delta from catalogue/sky130A/pmos_bank_family.tcl
.subckt pmos_bank_family_abut G_1 S_1 DB_1 DC_1 G_2 S_2 DB_2 DC_2 G_3 S_3 DB_3 DC_3 G_4 S_4 DB_4 DC_4 B
X1 G_1 S_1 DB_1 DC_1 B pmos_bank_family
X2 G_2 S_2 DB_2 DC_2 B pmos_bank_family
X3 G_3 S_3 DB_3 DC_3 B pmos_bank_family
X4 G_4 S_4 DB_4 DC_4 B pmos_bank_family
.ends pmos_bank_family_abut
