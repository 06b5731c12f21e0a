primitive bank
kit sky130A
device nfet_01v8
W 4
L 1
fingers 2
pattern ABBA
dummies 1
ring ptap
devices {
    A {gate G source S drain G}
    B
}
