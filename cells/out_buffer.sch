v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=dco_clk}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {0.76 um, switches below mid-supply: centres the load at 50 % duty on the DCO's slow rise at typical} -20 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=dco_clk}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {strong, catches slow dco_clk rise} -20 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l9 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives NAND and phases} 280 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {trimmed for 50 % duty at load} 280 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l17 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2 um: the master closes sooner after ck falls, which leaves it more of the low phase to settle} 580 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l21 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 620 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1 um, as the PMOS} 580 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l25 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l26 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {delayed latch clock, 2 um for the same reason} 880 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l29 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l30 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 920 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {delayed latch clock, 1 um} 880 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l33 sig_type=std_logic lab=mi_p}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l34 sig_type=std_logic lab=out_en}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {small, light load} 1180 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l37 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l38 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l39 sig_type=std_logic lab=mi_p}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {small, light load} 1180 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l41 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l42 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l43 sig_type=std_logic lab=mi_n}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {small, light load} 1180 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l45 sig_type=std_logic lab=mi_n}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=out_en}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {small, light load} 1180 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M13 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l49 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l50 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {1.6 um: half of the master's regenerating loop, and now drives the slave too} 1480 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l53 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l54 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1 um, as the PMOS} 1480 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l57 sig_type=std_logic lab=mf_p}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l58 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1 um keeper: a 0.3 um one left the master undecided into the next high phase at the slow corner} 1780 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l61 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l62 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l63 sig_type=std_logic lab=mf_p}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {regenerating keeper} 1780 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l65 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l66 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l67 sig_type=std_logic lab=mf_n}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l68 sig_type=std_logic lab=vss}
T {regenerating keeper} 1780 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l69 sig_type=std_logic lab=mf_n}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l70 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {regenerating keeper} 1780 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l73 sig_type=std_logic lab=si_p}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l74 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {slave samples mstb, which keeps its load off the master's deciding node} 2080 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l77 sig_type=std_logic lab=gate_enb}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l78 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l79 sig_type=std_logic lab=si_p}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {small, light load} 2080 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l81 sig_type=std_logic lab=gate_enb}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l82 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l83 sig_type=std_logic lab=si_n}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l84 sig_type=std_logic lab=vss}
T {small, light load} 2080 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l85 sig_type=std_logic lab=si_n}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l86 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {small, light load} 2080 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M23 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l89 sig_type=std_logic lab=gate_en}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l90 sig_type=std_logic lab=gate_enb}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {1.6 um: drives gate_en into the NAND, so the slave's clocked node stays light} 2380 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l93 sig_type=std_logic lab=gate_en}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l94 sig_type=std_logic lab=gate_enb}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l96 sig_type=std_logic lab=vss}
T {1 um, as the PMOS} 2380 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l97 sig_type=std_logic lab=sf_p}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l98 sig_type=std_logic lab=gate_en}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {weak keeper} 2680 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l101 sig_type=std_logic lab=gate_enb}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l102 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l103 sig_type=std_logic lab=sf_p}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {weak keeper} 2680 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l105 sig_type=std_logic lab=gate_enb}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l106 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l107 sig_type=std_logic lab=sf_n}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l108 sig_type=std_logic lab=vss}
T {weak keeper} 2680 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l109 sig_type=std_logic lab=sf_n}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l110 sig_type=std_logic lab=gate_en}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {weak keeper} 2680 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -70 0 1 {name=l113 sig_type=std_logic lab=gated_b}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l114 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {NAND pull-up, as inverter} 2980 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -100 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 -70 0 1 {name=l117 sig_type=std_logic lab=gated_b}
C {devices/lab_pin.sym} 3130 -100 0 0 {name=l118 sig_type=std_logic lab=gate_en}
C {devices/lab_pin.sym} 3170 -130 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3170 -100 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {NAND pull-up, as inverter} 3130 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l121 sig_type=std_logic lab=gated_b}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l122 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l123 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l124 sig_type=std_logic lab=vss}
T {series pair, doubled} 2980 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l125 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l126 sig_type=std_logic lab=gate_en}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {series pair, doubled} 2980 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -100 0 0 {name=M33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 -70 0 1 {name=l129 sig_type=std_logic lab=drive_a}
C {devices/lab_pin.sym} 3430 -100 0 0 {name=l130 sig_type=std_logic lab=gated_b}
C {devices/lab_pin.sym} 3470 -130 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3470 -100 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {taper of about 3 a stage, minimum L: PMOS 4 um, under twice the NMOS to centre the duty at the load} 3430 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 100 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 70 0 1 {name=l133 sig_type=std_logic lab=drive_a}
C {devices/lab_pin.sym} 3430 100 0 0 {name=l134 sig_type=std_logic lab=gated_b}
C {devices/lab_pin.sym} 3470 130 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3470 100 0 1 {name=l136 sig_type=std_logic lab=vss}
T {taper of about 3 a stage, minimum L: NMOS 2 um} 3430 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -100 0 0 {name=M35 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 -70 0 1 {name=l137 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 3730 -100 0 0 {name=l138 sig_type=std_logic lab=drive_a}
C {devices/lab_pin.sym} 3770 -130 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3770 -100 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {taper of about 3 a stage: PMOS 11 um in two fingers, trimmed for 50 % duty at the load} 3730 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 100 0 0 {name=M36 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3770 70 0 1 {name=l141 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 3730 100 0 0 {name=l142 sig_type=std_logic lab=drive_a}
C {devices/lab_pin.sym} 3770 130 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3770 100 0 1 {name=l144 sig_type=std_logic lab=vss}
T {taper of about 3 a stage: NMOS 6 um in two fingers} 3730 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 -100 0 0 {name=M37 l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4070 -70 0 1 {name=l145 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 4030 -100 0 0 {name=l146 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 4070 -130 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4070 -100 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {36 um in eight fingers, about 3 times drive_b: drives the 1 pF pi of the tile clock, PMOS trimmed for 50 % duty} 4030 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 100 0 0 {name=M38 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4070 70 0 1 {name=l149 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 4030 100 0 0 {name=l150 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 4070 130 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4070 100 0 1 {name=l152 sig_type=std_logic lab=vss}
T {20 um in eight fingers, about 3 times drive_b: drives the 1 pF pi of the tile clock} 4030 35 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=dco_clk}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=out_en}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=clk_out}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {out_buffer} -400 -480 0 0 0.4 0.4 {}
T {estimated wire loads, 0.2 fF per um of route} -80 430 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 550 0 0 {name=C_wire_out_ck m=1 value=2.4f}
C {devices/lab_pin.sym} 0 520 0 0 {name=lw0 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 0 580 0 0 {name=lw1 sig_type=std_logic lab=vss}
T {12 um} -20 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 550 0 0 {name=C_wire_out_ckb m=1 value=1.6f}
C {devices/lab_pin.sym} 200 520 0 0 {name=lw2 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 200 580 0 0 {name=lw3 sig_type=std_logic lab=vss}
T {8 um} 180 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 550 0 0 {name=C_wire_out_ckd m=1 value=1.6f}
C {devices/lab_pin.sym} 400 520 0 0 {name=lw4 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 400 580 0 0 {name=lw5 sig_type=std_logic lab=vss}
T {8 um} 380 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 550 0 0 {name=C_wire_out_clk_out m=1 value=1.6f}
C {devices/lab_pin.sym} 600 520 0 0 {name=lw6 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 600 580 0 0 {name=lw7 sig_type=std_logic lab=vss}
T {8 um} 580 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 550 0 0 {name=C_wire_out_drive_b m=1 value=1.6f}
C {devices/lab_pin.sym} 800 520 0 0 {name=lw8 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 800 580 0 0 {name=lw9 sig_type=std_logic lab=vss}
T {8 um} 780 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 550 0 0 {name=C_wire_out_gate_en m=1 value=1.2f}
C {devices/lab_pin.sym} 1000 520 0 0 {name=lw10 sig_type=std_logic lab=gate_en}
C {devices/lab_pin.sym} 1000 580 0 0 {name=lw11 sig_type=std_logic lab=vss}
T {6 um} 980 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 550 0 0 {name=C_wire_out_dco_clk m=1 value=0.6f}
C {devices/lab_pin.sym} 1200 520 0 0 {name=lw12 sig_type=std_logic lab=dco_clk}
C {devices/lab_pin.sym} 1200 580 0 0 {name=lw13 sig_type=std_logic lab=vss}
T {3 um} 1180 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 550 0 0 {name=C_wire_out_drive_a m=1 value=0.6f}
C {devices/lab_pin.sym} 1400 520 0 0 {name=lw14 sig_type=std_logic lab=drive_a}
C {devices/lab_pin.sym} 1400 580 0 0 {name=lw15 sig_type=std_logic lab=vss}
T {3 um} 1380 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 550 0 0 {name=C_wire_out_gate_enb m=1 value=0.6f}
C {devices/lab_pin.sym} 1600 520 0 0 {name=lw16 sig_type=std_logic lab=gate_enb}
C {devices/lab_pin.sym} 1600 580 0 0 {name=lw17 sig_type=std_logic lab=vss}
T {3 um} 1580 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 550 0 0 {name=C_wire_out_gated_b m=1 value=0.6f}
C {devices/lab_pin.sym} 1800 520 0 0 {name=lw18 sig_type=std_logic lab=gated_b}
C {devices/lab_pin.sym} 1800 580 0 0 {name=lw19 sig_type=std_logic lab=vss}
T {3 um} 1780 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 550 0 0 {name=C_wire_out_mst m=1 value=0.6f}
C {devices/lab_pin.sym} 2000 520 0 0 {name=lw20 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 2000 580 0 0 {name=lw21 sig_type=std_logic lab=vss}
T {3 um} 1980 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 550 0 0 {name=C_wire_out_mstb m=1 value=0.6f}
C {devices/lab_pin.sym} 2200 520 0 0 {name=lw22 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 2200 580 0 0 {name=lw23 sig_type=std_logic lab=vss}
T {3 um} 2180 595 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 710 0 0 {name=C_wire_out_out_en m=1 value=0.6f}
C {devices/lab_pin.sym} 0 680 0 0 {name=lw24 sig_type=std_logic lab=out_en}
C {devices/lab_pin.sym} 0 740 0 0 {name=lw25 sig_type=std_logic lab=vss}
T {3 um} -20 755 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 710 0 0 {name=C_wire_out_clkb m=1 value=0.4f}
C {devices/lab_pin.sym} 200 680 0 0 {name=lw26 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 200 740 0 0 {name=lw27 sig_type=std_logic lab=vss}
T {2 um} 180 755 0 0 0.15 0.15 {}
