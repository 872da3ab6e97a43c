v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=band_sel0 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=band_sel1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=band_sel2 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=band_sel3 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=band_sel4 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=band_sel5 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=band_sel6 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=band_sel7 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=fine0 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=fine1 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=fine2 dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=fine3 dir=in}
B 5 -122.5 257.5 -117.5 262.5 {name=fine4 dir=in}
B 5 -122.5 277.5 -117.5 282.5 {name=fine5 dir=in}
B 5 -122.5 297.5 -117.5 302.5 {name=fine6 dir=in}
B 5 -122.5 317.5 -117.5 322.5 {name=track0 dir=in}
B 5 -122.5 337.5 -117.5 342.5 {name=track1 dir=in}
B 5 -122.5 357.5 -117.5 362.5 {name=track2 dir=in}
B 5 -122.5 377.5 -117.5 382.5 {name=track3 dir=in}
B 5 -122.5 397.5 -117.5 402.5 {name=track4 dir=in}
B 5 -122.5 417.5 -117.5 422.5 {name=track5 dir=in}
B 5 -122.5 437.5 -117.5 442.5 {name=track6 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=dco_clk dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
B 4 -80 -20 80 460 {}
L 4 -120 0 -80 0 {}
T {en} -75 -6 0 0 0.2 0.2 {}
L 4 -120 20 -80 20 {}
T {band_sel0} -75 14 0 0 0.2 0.2 {}
L 4 -120 40 -80 40 {}
T {band_sel1} -75 34 0 0 0.2 0.2 {}
L 4 -120 60 -80 60 {}
T {band_sel2} -75 54 0 0 0.2 0.2 {}
L 4 -120 80 -80 80 {}
T {band_sel3} -75 74 0 0 0.2 0.2 {}
L 4 -120 100 -80 100 {}
T {band_sel4} -75 94 0 0 0.2 0.2 {}
L 4 -120 120 -80 120 {}
T {band_sel5} -75 114 0 0 0.2 0.2 {}
L 4 -120 140 -80 140 {}
T {band_sel6} -75 134 0 0 0.2 0.2 {}
L 4 -120 160 -80 160 {}
T {band_sel7} -75 154 0 0 0.2 0.2 {}
L 4 -120 180 -80 180 {}
T {fine0} -75 174 0 0 0.2 0.2 {}
L 4 -120 200 -80 200 {}
T {fine1} -75 194 0 0 0.2 0.2 {}
L 4 -120 220 -80 220 {}
T {fine2} -75 214 0 0 0.2 0.2 {}
L 4 -120 240 -80 240 {}
T {fine3} -75 234 0 0 0.2 0.2 {}
L 4 -120 260 -80 260 {}
T {fine4} -75 254 0 0 0.2 0.2 {}
L 4 -120 280 -80 280 {}
T {fine5} -75 274 0 0 0.2 0.2 {}
L 4 -120 300 -80 300 {}
T {fine6} -75 294 0 0 0.2 0.2 {}
L 4 -120 320 -80 320 {}
T {track0} -75 314 0 0 0.2 0.2 {}
L 4 -120 340 -80 340 {}
T {track1} -75 334 0 0 0.2 0.2 {}
L 4 -120 360 -80 360 {}
T {track2} -75 354 0 0 0.2 0.2 {}
L 4 -120 380 -80 380 {}
T {track3} -75 374 0 0 0.2 0.2 {}
L 4 -120 400 -80 400 {}
T {track4} -75 394 0 0 0.2 0.2 {}
L 4 -120 420 -80 420 {}
T {track5} -75 414 0 0 0.2 0.2 {}
L 4 -120 440 -80 440 {}
T {track6} -75 434 0 0 0.2 0.2 {}
L 4 80 0 120 0 {}
T {dco_clk} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 120 20 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
L 4 80 40 120 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 470 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
