v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 117.5 -22.5 122.5 -17.5 {name=Q dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=GATE_N dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=RESET_B dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -52 0 0 0.2 0.2 {}
T {D} -95 -24 0 0 0.2 0.2 {}
T {GATE_N} -95 -4 0 0 0.2 0.2 {}
T {RESET_B} -95 16 0 0 0.2 0.2 {}
T {Q} 95 -24 0 1 0.2 0.2 {}
T {VDD} 0 -37 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 25 0 0 0.2 0.2 {hcenter=true}
