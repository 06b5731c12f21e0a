primitive bank
kit sky130A
device nfet_01v8
W 3
L 1
fingers 3
pattern AAB
dummies 1
ring ptap
devices {
    A {gate G source S drain G}
    B {gate G source S drain DB}
}
