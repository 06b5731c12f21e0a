* pmos_abba_abut: 2 x 2 array of pmos_abba on its abutment box, written by delta from catalogue/ihp-sg13g2/pmos_abba.tcl
.subckt pmos_abba_abut DA_1 DB_1 GA_1 GB_1 S_1 DA_2 DB_2 GA_2 GB_2 S_2 DA_3 DB_3 GA_3 GB_3 S_3 DA_4 DB_4 GA_4 GB_4 S_4 B
X1 DA_1 DB_1 GA_1 GB_1 S_1 B pmos_abba
X2 DA_2 DB_2 GA_2 GB_2 S_2 B pmos_abba
X3 DA_3 DB_3 GA_3 GB_3 S_3 B pmos_abba
X4 DA_4 DB_4 GA_4 GB_4 S_4 B pmos_abba
.ends pmos_abba_abut
