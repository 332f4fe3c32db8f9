v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=icp2}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=icp1}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=icp0}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=preset}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=vref}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=ib_cp}
C {iopin.sym} -400 -320 0 0 {name=p13 lab=ib_amp}
C {iopin.sym} -400 -280 0 0 {name=p14 lab=vcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static control, minimum size} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=preset}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=preset_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, equal edges} 340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=preset_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=preset}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static control, minimum size} 640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=icp0}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=icp0_n}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, equal edges} 940 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=icp0_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=icp0}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static control, minimum size} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=icp1}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=icp1_n}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, equal edges} 1540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=icp1_n}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=icp1}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static control, minimum size} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=icp2}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=icp2_n}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, equal edges} 340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=icp2_n}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=icp2}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN0 l=0.5u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib_cp diode, 8 fingers at 6.25 ua} 640 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=ib_cp}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=ib_cp}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNSC l=0.5u w=156u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
T {main sink, 13 x 50 ua, fingers as mn0} 940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=snk_dn}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=gate_c}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNRC l=0.5u w=39u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica sink, a quarter of the main} 1240 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=rep_dn}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=gate_c}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MNS0 l=0.5u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {main sink, 2 x 50 ua, fingers as mn0} 1540 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=snk_dn}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=gate_0}
C {lab_pin.sym} 1520 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 260 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNR0 l=0.5u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica sink, a quarter of the main} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=rep_dn}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=gate_0}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MNS1 l=0.5u w=48u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {main sink, 4 x 50 ua, fingers as mn0} 340 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 490 0 1 {name=l53 lab=snk_dn}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=gate_1}
C {lab_pin.sym} 320 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MNR1 l=0.5u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica sink, a quarter of the main} 640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=rep_dn}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=gate_1}
C {lab_pin.sym} 620 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MNS2 l=0.5u w=96u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
T {main sink, 8 x 50 ua, fingers as mn0} 940 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 490 0 1 {name=l61 lab=snk_dn}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=gate_2}
C {lab_pin.sym} 920 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNR2 l=0.5u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica sink, a quarter of the main} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 490 0 1 {name=l65 lab=rep_dn}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=gate_2}
C {lab_pin.sym} 1220 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MNGC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on, kilohms with the sink gates keep steering kicks off the diode} 1540 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 490 0 1 {name=l69 lab=ib_cp}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1520 550 0 1 {name=l71 lab=gate_c}
C {lab_pin.sym} 1520 520 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPGC l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos of the pass gate} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=ib_cp}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=gate_c}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MNG0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code bit connects its segments} 640 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 750 0 1 {name=l81 lab=gate_c}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=icp0}
C {lab_pin.sym} 620 810 0 1 {name=l83 lab=gate_0}
C {lab_pin.sym} 620 780 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MPG0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos of the pass gate} 940 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 750 0 1 {name=l85 lab=gate_c}
C {lab_pin.sym} 880 780 0 0 {name=l86 lab=icp0_n}
C {lab_pin.sym} 920 810 0 1 {name=l87 lab=gate_0}
C {lab_pin.sym} 920 780 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MNH0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds them off, static} 1240 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 750 0 1 {name=l89 lab=gate_0}
C {lab_pin.sym} 1180 780 0 0 {name=l90 lab=icp0_n}
C {lab_pin.sym} 1220 810 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MNG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code bit connects its segments} 1540 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 750 0 1 {name=l93 lab=gate_c}
C {lab_pin.sym} 1480 780 0 0 {name=l94 lab=icp1}
C {lab_pin.sym} 1520 810 0 1 {name=l95 lab=gate_1}
C {lab_pin.sym} 1520 780 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPG1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos of the pass gate} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=gate_c}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=icp1_n}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=gate_1}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MNH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds them off, static} 340 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1010 0 1 {name=l101 lab=gate_1}
C {lab_pin.sym} 280 1040 0 0 {name=l102 lab=icp1_n}
C {lab_pin.sym} 320 1070 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 1040 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MNG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code bit connects its segments} 640 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1010 0 1 {name=l105 lab=gate_c}
C {lab_pin.sym} 580 1040 0 0 {name=l106 lab=icp2}
C {lab_pin.sym} 620 1070 0 1 {name=l107 lab=gate_2}
C {lab_pin.sym} 620 1040 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=MPG2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos of the pass gate} 940 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1010 0 1 {name=l109 lab=gate_c}
C {lab_pin.sym} 880 1040 0 0 {name=l110 lab=icp2_n}
C {lab_pin.sym} 920 1070 0 1 {name=l111 lab=gate_2}
C {lab_pin.sym} 920 1040 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MNH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds them off, static} 1240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1010 0 1 {name=l113 lab=gate_2}
C {lab_pin.sym} 1180 1040 0 0 {name=l114 lab=icp2_n}
C {lab_pin.sym} 1220 1070 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MNPG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on, kilohms with cg keep steering kicks off the amplifier} 1540 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1010 0 1 {name=l117 lab=pgate}
C {lab_pin.sym} 1480 1040 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1520 1070 0 1 {name=l119 lab=pgate_m}
C {lab_pin.sym} 1520 1040 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos of the pass gate} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=pgate}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=pgate_m}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=CG model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
T {4 pf holds the source gate through a steering step} 640 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1270 0 1 {name=l129 lab=pgate_m}
C {lab_pin.sym} 600 1330 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MPU l=0.26u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.35 ma at 0.9 v slow with the gate low, l 2x for matching} 940 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1270 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 880 1300 0 0 {name=l132 lab=pgate_m}
C {lab_pin.sym} 920 1330 0 1 {name=l133 lab=src_up}
C {lab_pin.sym} 920 1300 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MPR l=0.26u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica source, a quarter of mpu} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1270 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1180 1300 0 0 {name=l136 lab=pgate}
C {lab_pin.sym} 1220 1330 0 1 {name=l137 lab=rep_up}
C {lab_pin.sym} 1220 1300 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MSU l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up switch, 0.1 v drop at 1.35 ma slow} 1540 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1270 0 1 {name=l139 lab=src_up}
C {lab_pin.sym} 1480 1300 0 0 {name=l140 lab=upb}
C {lab_pin.sym} 1520 1330 0 1 {name=l141 lab=vcp}
C {lab_pin.sym} 1520 1300 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MSUD l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as msu} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 1 {name=l143 lab=src_up}
C {lab_pin.sym} -20 1560 0 0 {name=l144 lab=up}
C {lab_pin.sym} 20 1590 0 1 {name=l145 lab=vdum}
C {lab_pin.sym} 20 1560 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=MSUR l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of msu, always on} 340 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1530 0 1 {name=l147 lab=rep_up}
C {lab_pin.sym} 280 1560 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 320 1590 0 1 {name=l149 lab=vrep}
C {lab_pin.sym} 320 1560 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=MSD l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down switch, half of msu, 0.1 v drop at 0.3 v} 640 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1530 0 1 {name=l151 lab=vcp}
C {lab_pin.sym} 580 1560 0 0 {name=l152 lab=dn}
C {lab_pin.sym} 620 1590 0 1 {name=l153 lab=snk_dn}
C {lab_pin.sym} 620 1560 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=MSDD l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as msd} 940 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1530 0 1 {name=l155 lab=vdum}
C {lab_pin.sym} 880 1560 0 0 {name=l156 lab=dnb}
C {lab_pin.sym} 920 1590 0 1 {name=l157 lab=snk_dn}
C {lab_pin.sym} 920 1560 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MSDR l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of msd, always on} 1240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1530 0 1 {name=l159 lab=vrep}
C {lab_pin.sym} 1180 1560 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1220 1590 0 1 {name=l161 lab=rep_dn}
C {lab_pin.sym} 1220 1560 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1560 0 0 {name=CDUM model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pf holds the dummy node through a steering step} 1540 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1530 0 1 {name=l163 lab=vdum}
C {lab_pin.sym} 1500 1590 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNA l=1u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {amplifier bias diode, 50 ua in 5 fingers} 40 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1790 0 1 {name=l165 lab=ib_amp}
C {lab_pin.sym} -20 1820 0 0 {name=l166 lab=ib_amp}
C {lab_pin.sym} 20 1850 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=MNT l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 ua nmos pair tail, long for matching} 340 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1790 0 1 {name=l169 lab=tail_n}
C {lab_pin.sym} 280 1820 0 0 {name=l170 lab=ib_amp}
C {lab_pin.sym} 320 1850 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 320 1820 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1820 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 ua to the pmos tail diode} 640 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1790 0 1 {name=l173 lab=amp_pb}
C {lab_pin.sym} 580 1820 0 0 {name=l174 lab=ib_amp}
C {lab_pin.sym} 620 1850 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 620 1820 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1820 0 0 {name=MPB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, half of mpt} 940 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1790 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 880 1820 0 0 {name=l178 lab=amp_pb}
C {lab_pin.sym} 920 1850 0 1 {name=l179 lab=amp_pb}
C {lab_pin.sym} 920 1820 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MPT l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 ua pmos pair tail} 1240 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1790 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1180 1820 0 0 {name=l182 lab=amp_pb}
C {lab_pin.sym} 1220 1850 0 1 {name=l183 lab=tail_p}
C {lab_pin.sym} 1220 1820 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=MNIP l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos pair, from about 0.5 v up} 1540 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1790 0 1 {name=l185 lab=amp_a}
C {lab_pin.sym} 1480 1820 0 0 {name=l186 lab=vrep}
C {lab_pin.sym} 1520 1850 0 1 {name=l187 lab=tail_n}
C {lab_pin.sym} 1520 1820 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MNIM l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as mnip} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2050 0 1 {name=l189 lab=amp_b}
C {lab_pin.sym} -20 2080 0 0 {name=l190 lab=vcp}
C {lab_pin.sym} 20 2110 0 1 {name=l191 lab=tail_n}
C {lab_pin.sym} 20 2080 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2080 0 0 {name=MPIP l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos pair, up to about 0.6 v} 340 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2050 0 1 {name=l193 lab=tail_p}
C {lab_pin.sym} 280 2080 0 0 {name=l194 lab=vrep}
C {lab_pin.sym} 320 2110 0 1 {name=l195 lab=amp_c}
C {lab_pin.sym} 320 2080 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2080 0 0 {name=MPIM l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as mpip} 640 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2050 0 1 {name=l197 lab=tail_p}
C {lab_pin.sym} 580 2080 0 0 {name=l198 lab=vcp}
C {lab_pin.sym} 620 2110 0 1 {name=l199 lab=amp_d}
C {lab_pin.sym} 620 2080 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2080 0 0 {name=MPDA l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, keeps the nmos pair saturated at 0.9 v} 940 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2050 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 880 2080 0 0 {name=l202 lab=amp_a}
C {lab_pin.sym} 920 2110 0 1 {name=l203 lab=amp_a}
C {lab_pin.sym} 920 2080 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=MPDB l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as mpda} 1240 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2050 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1180 2080 0 0 {name=l206 lab=amp_b}
C {lab_pin.sym} 1220 2110 0 1 {name=l207 lab=amp_b}
C {lab_pin.sym} 1220 2080 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MNDC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load of the pmos pair} 1540 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2050 0 1 {name=l209 lab=amp_c}
C {lab_pin.sym} 1480 2080 0 0 {name=l210 lab=amp_c}
C {lab_pin.sym} 1520 2110 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1520 2080 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNDD l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as mndc} 40 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2310 0 1 {name=l213 lab=amp_d}
C {lab_pin.sym} -20 2340 0 0 {name=l214 lab=amp_d}
C {lab_pin.sym} 20 2370 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2340 0 0 {name=MPXB l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross mirror adds the two pairs} 340 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2310 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 280 2340 0 0 {name=l218 lab=amp_b}
C {lab_pin.sym} 320 2370 0 1 {name=l219 lab=amp_c}
C {lab_pin.sym} 320 2340 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2340 0 0 {name=MNXD l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of mndd} 640 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2310 0 1 {name=l221 lab=amp_a}
C {lab_pin.sym} 580 2340 0 0 {name=l222 lab=amp_d}
C {lab_pin.sym} 620 2370 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 620 2340 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2340 0 0 {name=MPO l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output, mirror of mpda, near both rails} 940 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2310 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 880 2340 0 0 {name=l226 lab=amp_a}
C {lab_pin.sym} 920 2370 0 1 {name=l227 lab=pgate}
C {lab_pin.sym} 920 2340 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=MNO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output, mirror of mndc} 1240 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2310 0 1 {name=l229 lab=pgate}
C {lab_pin.sym} 1180 2340 0 0 {name=l230 lab=amp_c}
C {lab_pin.sym} 1220 2370 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1220 2340 0 1 {name=l232 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2340 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pf miller capacitor over the replica source} 1540 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2310 0 1 {name=l233 lab=pgate}
C {lab_pin.sym} 1500 2370 0 1 {name=l234 lab=vrep}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNPV l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preset: vref holds vcp, under 4 kohm at ss and -40 c} 40 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 1 {name=l235 lab=vref}
C {lab_pin.sym} -20 2600 0 0 {name=l236 lab=preset}
C {lab_pin.sym} 20 2630 0 1 {name=l237 lab=vcp}
C {lab_pin.sym} 20 2600 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=MPPV l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos of the pass gate} 340 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2570 0 1 {name=l239 lab=vcp}
C {lab_pin.sym} 280 2600 0 0 {name=l240 lab=preset_n}
C {lab_pin.sym} 320 2630 0 1 {name=l241 lab=vref}
C {lab_pin.sym} 320 2600 0 1 {name=l242 lab=vdd}
C {capa.sym} 0 3120 0 0 {name=cw_vcp m=1 value=10f}
T {wire, 6 pins and 40 um} 40 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3090 0 1 {name=l283 lab=vcp}
C {lab_pin.sym} 0 3150 0 1 {name=l284 lab=vss}
C {capa.sym} 300 3120 0 0 {name=cw_vdum m=1 value=6f}
T {wire, 3 pins and 30 um} 340 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 3090 0 1 {name=l285 lab=vdum}
C {lab_pin.sym} 300 3150 0 1 {name=l286 lab=vss}
C {capa.sym} 600 3120 0 0 {name=cw_src_up m=1 value=8f}
T {wire, 3 pins and 50 um} 640 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 3090 0 1 {name=l287 lab=src_up}
C {lab_pin.sym} 600 3150 0 1 {name=l288 lab=vss}
C {capa.sym} 900 3120 0 0 {name=cw_snk_dn m=1 value=8f}
T {wire, 6 pins and 20 um} 940 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 3090 0 1 {name=l289 lab=snk_dn}
C {lab_pin.sym} 900 3150 0 1 {name=l290 lab=vss}
C {capa.sym} 1200 3120 0 0 {name=cw_pgate m=1 value=7f}
T {wire, 6 pins and 10 um} 1240 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3090 0 1 {name=l291 lab=pgate}
C {lab_pin.sym} 1200 3150 0 1 {name=l292 lab=vss}
C {capa.sym} 1500 3120 0 0 {name=cw_pgate_m m=1 value=7f}
T {wire, 4 pins and 30 um} 1540 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 3090 0 1 {name=l293 lab=pgate_m}
C {lab_pin.sym} 1500 3150 0 1 {name=l294 lab=vss}
C {capa.sym} 0 3380 0 0 {name=cw_gate_c m=1 value=13f}
T {wire, 7 pins and 60 um} 40 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3350 0 1 {name=l295 lab=gate_c}
C {lab_pin.sym} 0 3410 0 1 {name=l296 lab=vss}
C {capa.sym} 300 3380 0 0 {name=cw_vrep m=1 value=7f}
T {wire, 6 pins and 10 um} 340 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 3350 0 1 {name=l297 lab=vrep}
C {lab_pin.sym} 300 3410 0 1 {name=l298 lab=vss}
C {capa.sym} 600 3380 0 0 {name=cw_ib_cp m=1 value=6f}
T {wire, 3 pins and 30 um} 640 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 3350 0 1 {name=l299 lab=ib_cp}
C {lab_pin.sym} 600 3410 0 1 {name=l300 lab=vss}
