* nmos_bank_bias_abut: 2 x 2 array of nmos_bank_bias on its abutment box, written by delta from catalogue/sky130A/nmos_bank_bias.tcl
.subckt nmos_bank_bias_abut G_1 S_1 DB_1 DC_1 G_2 S_2 DB_2 DC_2 G_3 S_3 DB_3 DC_3 G_4 S_4 DB_4 DC_4 B
X1 G_1 S_1 DB_1 DC_1 B nmos_bank_bias
X2 G_2 S_2 DB_2 DC_2 B nmos_bank_bias
X3 G_3 S_3 DB_3 DC_3 B nmos_bank_bias
X4 G_4 S_4 DB_4 DC_4 B nmos_bank_bias
.ends nmos_bank_bias_abut
