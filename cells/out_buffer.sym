v {xschem version=3.4.6 file_version=1.2}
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
B 5 -122.5 -32.5 -117.5 -27.5 {name=dco_clk dir=in}
L 7 -120 -30 -100 -30 {}
T {dco_clk} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=out_en dir=in}
L 7 -120 -10 -100 -10 {}
T {out_en} -95 -16 0 0 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=clk_out dir=out}
L 7 100 -30 120 -30 {}
T {clk_out} 95 -36 0 1 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
L 7 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
L 7 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} -40 55 0 0 0.2 0.2 {}
