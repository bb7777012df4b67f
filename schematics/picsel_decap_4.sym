v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -20 -8 20 -8 {}
L 4 -20 8 20 8 {}
L 4 0 -30 0 -8 {}
L 4 0 8 0 30 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -24 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -52 0 0 0.2 0.2 {}
T {VDD} 5 -37 0 0 0.2 0.2 {}
T {VSS} 5 25 0 0 0.2 0.2 {}
