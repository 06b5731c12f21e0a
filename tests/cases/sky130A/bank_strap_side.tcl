primitive bank
kit sky130A
device nfet_01v8
W 2
L 0.15
fingers 2
pattern ABCCBA
dummies 1
ring ptap
devices {
    A {gate GA source P drain Q}
    B {gate GB source Q drain P}
    C {gate GC source R drain T}
}
