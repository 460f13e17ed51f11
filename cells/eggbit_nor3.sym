v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -20 -20 {}
L 4 -60 0 -15 0 {}
L 4 -60 20 -20 20 {}
L 4 30 0 60 0 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 -25 -30 0 -30 {}
L 4 -25 30 0 30 {}
L 4 -25 -30 -15 0 {}
L 4 -25 30 -15 0 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 0 360 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} 35 -30 0 0 0.2 0.2 {}
T {@symname} 35 15 0 0 0.15 0.15 {}
