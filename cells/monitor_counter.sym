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
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
T {monitor_counter} -55 -45 0 0 0.25 0.25 {}
T {@name} -55 -65 0 0 0.2 0.2 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=dco_clk dir=in}
T {dco_clk} -50 -6 0 0 0.15 0.15 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=window dir=in}
T {window} -50 14 0 0 0.15 0.15 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=count_clear dir=in}
T {count_clear} -50 34 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=count0 dir=out}
T {count0} 50 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=count1 dir=out}
T {count1} 50 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=count2 dir=out}
T {count2} 50 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=count3 dir=out}
T {count3} 50 54 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=count4 dir=out}
T {count4} 50 74 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=count5 dir=out}
T {count5} 50 94 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=count6 dir=out}
T {count6} 50 114 0 1 0.15 0.15 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=count7 dir=out}
T {count7} 50 134 0 1 0.15 0.15 {}
L 4 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=count8 dir=out}
T {count8} 50 154 0 1 0.15 0.15 {}
L 4 60 180 80 180 {}
B 5 77.5 177.5 82.5 182.5 {name=vdd dir=inout}
T {vdd} 50 174 0 1 0.15 0.15 {}
L 4 60 200 80 200 {}
B 5 77.5 197.5 82.5 202.5 {name=vss dir=inout}
T {vss} 50 194 0 1 0.15 0.15 {}
