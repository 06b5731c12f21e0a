* pmos_bank_lvt_abut: 2 x 2 array of pmos_bank_lvt on its abutment box, written by delta from catalogue/sky130A/pmos_bank_lvt.tcl
.subckt pmos_bank_lvt_abut GA_1 GB_1 GC_1 SA_1 D_1 SB_1 SC_1 GA_2 GB_2 GC_2 SA_2 D_2 SB_2 SC_2 GA_3 GB_3 GC_3 SA_3 D_3 SB_3 SC_3 GA_4 GB_4 GC_4 SA_4 D_4 SB_4 SC_4 B
X1 GA_1 GB_1 GC_1 SA_1 D_1 SB_1 SC_1 B pmos_bank_lvt
X2 GA_2 GB_2 GC_2 SA_2 D_2 SB_2 SC_2 B pmos_bank_lvt
X3 GA_3 GB_3 GC_3 SA_3 D_3 SB_3 SC_3 B pmos_bank_lvt
X4 GA_4 GB_4 GC_4 SA_4 D_4 SB_4 SC_4 B pmos_bank_lvt
.ends pmos_bank_lvt_abut
