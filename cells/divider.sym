v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
T {@symname} -55 -45 0 0 0.25 0.25 {}
T {@name} -55 -65 0 0 0.2 0.2 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=dco_clk dir=in}
T {dco_clk} -50 -6 0 0 0.15 0.15 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=n0 dir=in}
T {n0} -50 14 0 0 0.15 0.15 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=n1 dir=in}
T {n1} -50 34 0 0 0.15 0.15 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=n2 dir=in}
T {n2} -50 54 0 0 0.15 0.15 {}
L 4 -60 80 -80 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=n3 dir=in}
T {n3} -50 74 0 0 0.15 0.15 {}
L 4 -60 100 -80 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=n4 dir=in}
T {n4} -50 94 0 0 0.15 0.15 {}
L 4 -60 120 -80 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=clear dir=in}
T {clear} -50 114 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=div_clk dir=out}
T {div_clk} 50 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
T {vdd} 50 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {vss} 50 34 0 1 0.15 0.15 {}
