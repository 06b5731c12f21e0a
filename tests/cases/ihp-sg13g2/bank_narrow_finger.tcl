primitive bank
kit ihp-sg13g2
device sg13_lv_nmos
W 0.64
L 0.13
fingers 2
pattern ABBA
dummies 1
ring ptap
devices {
    A {gate G source S drain G}
    B {gate G source S drain DB}
}
