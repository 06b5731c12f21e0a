primitive bank
kit sky130A
device nokit_fet
W 4
L 1
fingers 2
pattern ABBA
dummies 1
ring ptap
devices {
    A {gate G source S drain G}
    B {gate G source S drain DB}
}
