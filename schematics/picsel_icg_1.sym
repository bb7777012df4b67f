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
L 4 100 -20 120 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 117.5 -22.5 122.5 -17.5 {name=GCLK dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CLK dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=GATE dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -52 0 0 0.2 0.2 {}
T {CLK} -95 -24 0 0 0.2 0.2 {}
T {GATE} -95 -4 0 0 0.2 0.2 {}
T {GCLK} 95 -24 0 1 0.2 0.2 {}
T {VDD} 0 -37 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 25 0 0 0.2 0.2 {hcenter=true}
