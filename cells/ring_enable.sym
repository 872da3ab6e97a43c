v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -80 90 -80 {}
L 4 90 -80 90 80 {}
L 4 90 80 -90 80 {}
L 4 -90 80 -90 -80 {}
L 4 -110 -50 -90 -50 {}
B 5 -112.5 -52.5 -107.5 -47.5 {name=ref_clk dir=in}
T {ref_clk} -85 -56 0 0 0.15 0.15 {}
L 4 -110 -20 -90 -20 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=run dir=in}
T {run} -85 -26 0 0 0.15 0.15 {}
L 4 -110 10 -90 10 {}
B 5 -112.5 7.5 -107.5 12.5 {name=track_mode dir=in}
T {track_mode} -85 4 0 0 0.15 0.15 {}
L 4 90 -50 110 -50 {}
B 5 107.5 -52.5 112.5 -47.5 {name=en dir=out}
T {en} 85 -56 0 1 0.15 0.15 {}
L 4 90 -20 110 -20 {}
B 5 107.5 -22.5 112.5 -17.5 {name=arm dir=out}
T {arm} 85 -26 0 1 0.15 0.15 {}
L 4 90 10 110 10 {}
B 5 107.5 7.5 112.5 12.5 {name=clear dir=out}
T {clear} 85 4 0 1 0.15 0.15 {}
L 4 90 40 110 40 {}
B 5 107.5 37.5 112.5 42.5 {name=ref_cmp dir=out}
T {ref_cmp} 85 34 0 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 5 -78 0 0 0.15 0.15 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 95 -95 0 0 0.2 0.2 {}
