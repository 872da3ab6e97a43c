v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 10 -80 10 {}
L 4 -100 40 -80 40 {}
L 4 80 -50 100 -50 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ref_cmp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=div_clk dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=arm dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=clear dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=fast dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {ref_cmp} -75 -56 0 0 0.15 0.15 {}
T {div_clk} -75 -26 0 0 0.15 0.15 {}
T {arm} -75 4 0 0 0.15 0.15 {}
T {clear} -75 34 0 0 0.15 0.15 {}
T {fast} 45 -56 0 0 0.15 0.15 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
