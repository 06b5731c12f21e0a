primitive bank
kit sky130A
device pfet_01v8_lvt
W 0.84
L 0.35
fingers 2
pattern ABBA
dummies 1
ring ntap
devices {
    A {gate G source S drain G}
    B {gate G source S drain DB}
}
