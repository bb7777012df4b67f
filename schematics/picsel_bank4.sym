v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CLK0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CLK1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=S[3:0] dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=EN[3:0] dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=RESET_B[3:0] dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=GCLK[3:0] dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} 0 -26 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -82 0 0 0.2 0.2 {}
T {CLK0} -95 -44 0 0 0.2 0.2 {}
T {CLK1} -95 -24 0 0 0.2 0.2 {}
T {S[3:0]} -95 -4 0 0 0.2 0.2 {}
T {EN[3:0]} -95 16 0 0 0.2 0.2 {}
T {RESET_B[3:0]} -95 36 0 0 0.2 0.2 {}
T {GCLK[3:0]} 95 -4 0 1 0.2 0.2 {}
T {VDD} 0 -67 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 55 0 0 0.2 0.2 {hcenter=true}
