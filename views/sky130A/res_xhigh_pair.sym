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
L 7 40 -30 60 -30 {}
B 5 57.5 -32.5 62.5 -27.5 {name=PA dir=inout}
T {PA} 25 -36 0 0 0.15 0.15 {}
L 7 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=MA dir=inout}
T {MA} 25 -16 0 0 0.15 0.15 {}
L 7 40 10 60 10 {}
B 5 57.5 7.5 62.5 12.5 {name=PB dir=inout}
T {PB} 25 4 0 0 0.15 0.15 {}
L 7 40 30 60 30 {}
B 5 57.5 27.5 62.5 32.5 {name=MB dir=inout}
T {MB} 25 24 0 0 0.15 0.15 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=B dir=inout}
T {B} -5 25 0 0 0.15 0.15 {}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
