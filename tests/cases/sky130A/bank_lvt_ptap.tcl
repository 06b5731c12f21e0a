primitive bank
kit sky130A
device pfet_01v8_lvt
W 2
L 0.35
fingers 2
pattern ABBA
dummies 1
ring ptap
devices {
    A {gate G source S drain G}
    B {gate G source S drain DB}
}
