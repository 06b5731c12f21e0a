v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 7 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=GA dir=inout}
T {GA} -35 -36 0 0 0.15 0.15 {}
L 7 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=GB dir=inout}
T {GB} -35 -16 0 0 0.15 0.15 {}
L 7 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=GC dir=inout}
T {GC} -35 4 0 0 0.15 0.15 {}
L 7 40 -30 60 -30 {}
B 5 57.5 -32.5 62.5 -27.5 {name=SA dir=inout}
T {SA} 25 -36 0 0 0.15 0.15 {}
L 7 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=D dir=inout}
T {D} 25 -16 0 0 0.15 0.15 {}
L 7 40 10 60 10 {}
B 5 57.5 7.5 62.5 12.5 {name=SB dir=inout}
T {SB} 25 4 0 0 0.15 0.15 {}
L 7 40 30 60 30 {}
B 5 57.5 27.5 62.5 32.5 {name=SC dir=inout}
T {SC} 25 24 0 0 0.15 0.15 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=B dir=inout}
T {B} -5 25 0 0 0.15 0.15 {}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
