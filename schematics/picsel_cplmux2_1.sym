v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
B 5 117.5 -22.5 122.5 -17.5 {name=X dir=out}
B 5 117.5 17.5 122.5 22.5 {name=X_N dir=out}
B 5 -122.5 -62.5 -117.5 -57.5 {name=A0 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=A0_N dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=A1_N dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=S dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=S_N dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -92 0 0 0.2 0.2 {}
T {X} 95 -24 0 1 0.2 0.2 {}
T {X_N} 95 16 0 1 0.2 0.2 {}
T {A0} -95 -64 0 0 0.2 0.2 {}
T {A0_N} -95 -44 0 0 0.2 0.2 {}
T {A1} -95 -24 0 0 0.2 0.2 {}
T {A1_N} -95 -4 0 0 0.2 0.2 {}
T {S} -95 36 0 0 0.2 0.2 {}
T {S_N} -95 56 0 0 0.2 0.2 {}
T {VDD} 0 -77 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 65 0 0 0.2 0.2 {hcenter=true}
