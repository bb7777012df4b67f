v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 100 0 120 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 117.5 -2.5 122.5 2.5 {name=Y dir=out}
B 5 -122.5 -32.5 -117.5 -27.5 {name=CLK0 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=CLK1 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=S dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=RESET_B dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -62 0 0 0.2 0.2 {}
T {CLK0} -95 -34 0 0 0.2 0.2 {}
T {CLK1} -95 -14 0 0 0.2 0.2 {}
T {S} -95 6 0 0 0.2 0.2 {}
T {RESET_B} -95 26 0 0 0.2 0.2 {}
T {Y} 95 -4 0 1 0.2 0.2 {}
T {VDD} 0 -47 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 35 0 0 0.2 0.2 {hcenter=true}
