primitive bank
kit sky130A
device pfet_01v8_lvt
W 2
L 0.35
fingers 2
pattern ABCCBA
dummies 1
ring ntap
devices {
    A {gate GA source SA drain D}
    B {gate GB source SB drain D}
    C {gate GC source SC drain D}
}
