primitive bank
kit ihp-sg13g2
device sg13_lv_nmos
W 4
L 1
fingers 4
pattern CCBBAAAABBCC
dummies 1
ring ptap
devices {
    A {gate G source S drain G}
    B {gate G source S drain DB}
    C {gate G source S drain DC}
}
