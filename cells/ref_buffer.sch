v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gate}
T {200 fF, 11.5 um square: about 20 times the gate and wire load, so the input swing passes} -20 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R1 w=0.5e-6 l=23e-6 model=rhigh body=vss spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=gate}
T {300 k, four runs of 23 um: with C1 a 60 ns constant, three reference periods, so the bias holds through a period} -20 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M1 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l5 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {L 0.5 um for gain, W 1.5 um: self-biased at its trip point, a few uA of crowbar current} 280 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l9 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l10 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {L 0.5 um for gain, W 0.5 um: about a third of the PMOS, trip point near mid-supply} 280 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M3 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l13 sig_type=std_logic lab=sq1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l14 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {same size as M1, so it trips at the self-bias point and keeps the duty} 580 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l17 sig_type=std_logic lab=sq1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l18 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 620 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same size as M2, so it trips at the self-bias point and keeps the duty} 580 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l21 sig_type=std_logic lab=sq2}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l22 sig_type=std_logic lab=sq1}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {squares the edges} 880 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l25 sig_type=std_logic lab=sq2}
C {devices/lab_pin.sym} 880 100 0 0 {name=l26 sig_type=std_logic lab=sq1}
C {devices/lab_pin.sym} 920 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {squares the edges} 880 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M7 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l29 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l30 sig_type=std_logic lab=sq2}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {drives 30 fF clock load} 1180 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l33 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l34 sig_type=std_logic lab=sq2}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {drives 30 fF clock load} 1180 35 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ref_in}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=ref_clk}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
T {ref_buffer} -400 -480 0 0 0.4 0.4 {}
T {estimated wire loads, 0.2 fF per um of route} -80 430 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 550 0 0 {name=C_wire_ref_amp m=1 value=2.4f}
C {devices/lab_pin.sym} 0 520 0 0 {name=lw0 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 0 580 0 0 {name=lw1 sig_type=std_logic lab=vss}
T {12 um} -20 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 550 0 0 {name=C_wire_ref_gate m=1 value=1.6f}
C {devices/lab_pin.sym} 200 520 0 0 {name=lw2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 200 580 0 0 {name=lw3 sig_type=std_logic lab=vss}
T {8 um} 180 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 550 0 0 {name=C_wire_ref_ref_in m=1 value=1.2f}
C {devices/lab_pin.sym} 400 520 0 0 {name=lw4 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 400 580 0 0 {name=lw5 sig_type=std_logic lab=vss}
T {6 um} 380 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 550 0 0 {name=C_wire_ref_ref_clk m=1 value=0.8f}
C {devices/lab_pin.sym} 600 520 0 0 {name=lw6 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 600 580 0 0 {name=lw7 sig_type=std_logic lab=vss}
T {4 um} 580 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 550 0 0 {name=C_wire_ref_sq1 m=1 value=0.4f}
C {devices/lab_pin.sym} 800 520 0 0 {name=lw8 sig_type=std_logic lab=sq1}
C {devices/lab_pin.sym} 800 580 0 0 {name=lw9 sig_type=std_logic lab=vss}
T {2 um} 780 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 550 0 0 {name=C_wire_ref_sq2 m=1 value=0.4f}
C {devices/lab_pin.sym} 1000 520 0 0 {name=lw10 sig_type=std_logic lab=sq2}
C {devices/lab_pin.sym} 1000 580 0 0 {name=lw11 sig_type=std_logic lab=vss}
T {2 um} 980 595 0 0 0.15 0.15 {}
