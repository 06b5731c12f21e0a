primitive bank
kit sky130A
device pfet_01v8
W 7.56
L 1
fingers 4
pattern BCCBBAAB/BAABBCCB
dummies 1
ring ntap
devices {
    A {gate G source S drain G}
    B {gate G source S drain DB}
    C {gate G source S drain DC}
}
