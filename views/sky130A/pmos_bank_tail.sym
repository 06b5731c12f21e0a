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
L 7 -60 -27 -40 -27 {}
B 5 -62.5 -29.5 -57.5 -24.5 {name=G dir=inout}
T {G} -35 -33 0 0 0.15 0.15 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=S dir=inout}
T {S} -5 -35 0 0 0.15 0.15 {}
L 7 40 -27 60 -27 {}
B 5 57.5 -29.5 62.5 -24.5 {name=DB dir=inout}
T {DB} 25 -33 0 0 0.15 0.15 {}
L 7 40 -1 60 -1 {}
B 5 57.5 -3.5 62.5 1.5 {name=DC dir=inout}
T {DC} 25 -7 0 0 0.15 0.15 {}
L 7 40 25 60 25 {}
B 5 57.5 22.5 62.5 27.5 {name=DD dir=inout}
T {DD} 25 19 0 0 0.15 0.15 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=B dir=inout}
T {B} -5 25 0 0 0.15 0.15 {}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
