primitive bank
kit ihp-sg13g2
device sg13_lv_pmos
W 4
L 1
fingers 4
pattern AABBCCDD/DDCCBBAA
dummies 1
ring ntap
devices {
    A {gate G source S drain G}
    B {gate G source S drain DB}
    C {gate G source S drain DC}
    D {gate G source S drain DD}
}
