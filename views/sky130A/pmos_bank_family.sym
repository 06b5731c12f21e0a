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
L 7 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=G dir=inout}
T {G} -35 -26 0 0 0.15 0.15 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=S dir=inout}
T {S} -5 -35 0 0 0.15 0.15 {}
L 7 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=DB dir=inout}
T {DB} 25 -26 0 0 0.15 0.15 {}
L 7 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=DC dir=inout}
T {DC} 25 14 0 0 0.15 0.15 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=B dir=inout}
T {B} -5 25 0 0 0.15 0.15 {}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
