primitive bank
kit ihp-sg13g2
device sg13_lv_nmos
W 2
L 0.5
fingers 2
pattern ABBA
dummies 1
ring ptap
devices {
    A {gate GA source P drain Q}
    B {gate G source R drain G}
}
