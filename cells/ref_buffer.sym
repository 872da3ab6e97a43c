v {xschem version=3.4.6 file_version=1.2}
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
B 5 -122.5 -22.5 -117.5 -17.5 {name=ref_in dir=in}
L 7 -120 -20 -100 -20 {}
T {ref_in} -95 -26 0 0 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ref_clk dir=out}
L 7 100 -20 120 -20 {}
T {ref_clk} 95 -26 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 7 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 7 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.15 0.15 {}
T {@symname} -40 -60 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
