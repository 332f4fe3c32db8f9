v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=tankp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=tankn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=band3}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=band2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=band1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=band0}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=ib_vco}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=pd_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair: starts at slow, band 0, from 33 ua of bias} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tankp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tankn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as m1} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=tankn}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=tankp}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.5u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail: 64 x ib_vco, the least that keeps the lo swing at slow} 560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ib_vco}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, same finger as the tail} 820 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=ib_vco}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ib_vco}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down clamp on the mirror} 1080 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=ib_vco}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd_n inverter} 1340 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=pd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=pd_n}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd_n inverter, half the pmos} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=pd}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=pd_n}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M8 l=0.5u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
T {accumulation half of the varactor, steepest near 0.35 v} 300 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 250 0 1 {name=l29 lab=vctrl}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=tankp}
C {lab_pin.sym} 280 190 0 1 {name=l31 lab=vctrl}
C {lab_pin.sym} 280 220 0 1 {name=l32 lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M9 l=0.5u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as m8} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 250 0 1 {name=l33 lab=vctrl}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=tankn}
C {lab_pin.sym} 540 190 0 1 {name=l35 lab=vctrl}
C {lab_pin.sym} 540 220 0 1 {name=l36 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=C3P model=cap_cmim w=11.45u l=11.45u m=1 spiceprefix=X}
T {bank: 8 units of 24.6 ff a side} 820 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 190 0 1 {name=l37 lab=tankp}
C {lab_pin.sym} 780 250 0 1 {name=l38 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1040 220 0 0 {name=C3N model=cap_cmim w=11.45u l=11.45u m=1 spiceprefix=X}
T {same as c3p} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 190 0 1 {name=l39 lab=tankn}
C {lab_pin.sym} 1040 250 0 1 {name=l40 lab=bn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M130 l=0.13u w=56u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch: bank q about 20 at 6.4 ghz} 1340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 190 0 1 {name=l41 lab=bp3}
C {lab_pin.sym} 1280 220 0 0 {name=l42 lab=on3}
C {lab_pin.sym} 1320 250 0 1 {name=l43 lab=bn3}
C {lab_pin.sym} 1320 220 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R3P w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {bottom plates to band bit, so off means reverse bias} 40 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 410 0 1 {name=l45 lab=bp3}
C {lab_pin.sym} 0 470 0 1 {name=l46 lab=band3}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=R3N w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as r3p} 300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 410 0 1 {name=l47 lab=bn3}
C {lab_pin.sym} 260 470 0 1 {name=l48 lab=band3}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M131 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a 1 bit opens the switch} 560 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 470 0 1 {name=l49 lab=on3}
C {lab_pin.sym} 500 440 0 0 {name=l50 lab=band3}
C {lab_pin.sym} 540 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 540 440 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M132 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 inverter, half the pmos} 820 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 410 0 1 {name=l53 lab=on3}
C {lab_pin.sym} 760 440 0 0 {name=l54 lab=band3}
C {lab_pin.sym} 800 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 440 0 0 {name=C2P model=cap_cmim w=8.10u l=8.10u m=1 spiceprefix=X}
T {bank bit 2: half of bit 3} 1080 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 410 0 1 {name=l57 lab=tankp}
C {lab_pin.sym} 1040 470 0 1 {name=l58 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 1300 440 0 0 {name=C2N model=cap_cmim w=8.10u l=8.10u m=1 spiceprefix=X}
T {same as c2p} 1340 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 410 0 1 {name=l59 lab=tankn}
C {lab_pin.sym} 1300 470 0 1 {name=l60 lab=bn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M120 l=0.13u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch: half of bit 3} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l61 lab=bp2}
C {lab_pin.sym} -20 660 0 0 {name=l62 lab=on2}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=bn2}
C {lab_pin.sym} 20 660 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 260 660 0 0 {name=R2P w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {bottom-plate bias, as r3p} 300 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 630 0 1 {name=l65 lab=bp2}
C {lab_pin.sym} 260 690 0 1 {name=l66 lab=band2}
C {sg13g2_pr/rppd.sym} 520 660 0 0 {name=R2N w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as r2p} 560 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 630 0 1 {name=l67 lab=bn2}
C {lab_pin.sym} 520 690 0 1 {name=l68 lab=band2}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=M121 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2 inverter, minimum} 820 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 690 0 1 {name=l69 lab=on2}
C {lab_pin.sym} 760 660 0 0 {name=l70 lab=band2}
C {lab_pin.sym} 800 630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 800 660 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M122 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2 inverter, half the pmos} 1080 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 630 0 1 {name=l73 lab=on2}
C {lab_pin.sym} 1020 660 0 0 {name=l74 lab=band2}
C {lab_pin.sym} 1060 690 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1060 660 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 660 0 0 {name=C1P model=cap_cmim w=5.73u l=5.73u m=1 spiceprefix=X}
T {bank bit 1: a quarter of bit 3} 1340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 630 0 1 {name=l77 lab=tankp}
C {lab_pin.sym} 1300 690 0 1 {name=l78 lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C1N model=cap_cmim w=5.73u l=5.73u m=1 spiceprefix=X}
T {same as c1p} 40 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 850 0 1 {name=l79 lab=tankn}
C {lab_pin.sym} 0 910 0 1 {name=l80 lab=bn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=M110 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch: a quarter of bit 3} 300 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 850 0 1 {name=l81 lab=bp1}
C {lab_pin.sym} 240 880 0 0 {name=l82 lab=on1}
C {lab_pin.sym} 280 910 0 1 {name=l83 lab=bn1}
C {lab_pin.sym} 280 880 0 1 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 520 880 0 0 {name=R1P w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {bottom-plate bias, as r3p} 560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 850 0 1 {name=l85 lab=bp1}
C {lab_pin.sym} 520 910 0 1 {name=l86 lab=band1}
C {sg13g2_pr/rppd.sym} 780 880 0 0 {name=R1N w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as r1p} 820 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 850 0 1 {name=l87 lab=bn1}
C {lab_pin.sym} 780 910 0 1 {name=l88 lab=band1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=M111 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1 inverter, minimum} 1080 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 910 0 1 {name=l89 lab=on1}
C {lab_pin.sym} 1020 880 0 0 {name=l90 lab=band1}
C {lab_pin.sym} 1060 850 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 880 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=M112 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1 inverter, half the pmos} 1340 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 850 0 1 {name=l93 lab=on1}
C {lab_pin.sym} 1280 880 0 0 {name=l94 lab=band1}
C {lab_pin.sym} 1320 910 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 880 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C0P model=cap_cmim w=4.05u l=4.05u m=1 spiceprefix=X}
T {bank bit 0: an eighth of bit 3} 40 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1070 0 1 {name=l97 lab=tankp}
C {lab_pin.sym} 0 1130 0 1 {name=l98 lab=bp0}
C {sg13g2_pr/cap_cmim.sym} 260 1100 0 0 {name=C0N model=cap_cmim w=4.05u l=4.05u m=1 spiceprefix=X}
T {same as c0p} 300 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1070 0 1 {name=l99 lab=tankn}
C {lab_pin.sym} 260 1130 0 1 {name=l100 lab=bn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M100 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch: an eighth of bit 3} 560 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1070 0 1 {name=l101 lab=bp0}
C {lab_pin.sym} 500 1100 0 0 {name=l102 lab=on0}
C {lab_pin.sym} 540 1130 0 1 {name=l103 lab=bn0}
C {lab_pin.sym} 540 1100 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 780 1100 0 0 {name=R0P w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {bottom-plate bias, as r3p} 820 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1070 0 1 {name=l105 lab=bp0}
C {lab_pin.sym} 780 1130 0 1 {name=l106 lab=band0}
C {sg13g2_pr/rppd.sym} 1040 1100 0 0 {name=R0N w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as r0p} 1080 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1070 0 1 {name=l107 lab=bn0}
C {lab_pin.sym} 1040 1130 0 1 {name=l108 lab=band0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=M101 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0 inverter, minimum} 1340 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1130 0 1 {name=l109 lab=on0}
C {lab_pin.sym} 1280 1100 0 0 {name=l110 lab=band0}
C {lab_pin.sym} 1320 1070 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1320 1100 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M102 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0 inverter, half the pmos} 40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=l113 lab=on0}
C {lab_pin.sym} -20 1320 0 0 {name=l114 lab=band0}
C {lab_pin.sym} 20 1350 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1320 0 0 {name=C4 model=cap_cmim w=14.30u l=14.30u m=1 spiceprefix=X}
T {fixed tank capacitance, sets the band centre} 300 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1290 0 1 {name=l117 lab=tankp}
C {lab_pin.sym} 260 1350 0 1 {name=l118 lab=tankn}
C {devices/capa.sym} 520 1320 0 0 {name=cw_tankp value=20f m=1}
T {9 pins, 100 um} 560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1290 0 1 {name=l119 lab=tankp}
C {lab_pin.sym} 520 1350 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 780 1320 0 0 {name=cw_tankn value=20f m=1}
C {lab_pin.sym} 780 1290 0 1 {name=l121 lab=tankn}
C {lab_pin.sym} 780 1350 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 1040 1320 0 0 {name=cw_tail value=5f m=1}
T {3 pins, 20 um} 1080 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1290 0 1 {name=l123 lab=tail}
C {lab_pin.sym} 1040 1350 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 1300 1320 0 0 {name=cw_vctrl value=6f m=1}
T {3 pins, 30 um} 1340 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1290 0 1 {name=l125 lab=vctrl}
C {lab_pin.sym} 1300 1350 0 1 {name=l126 lab=vss}
C {devices/capa.sym} 0 1540 0 0 {name=cw_ib_vco value=5f m=1}
T {4 pins, 10 um} 40 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1510 0 1 {name=l127 lab=ib_vco}
C {lab_pin.sym} 0 1570 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1540 0 0 {name=M10 l=1.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inversion half of the varactor, body on vss. 1.5 um lifts its step to about 0.85 v, and 5 um against 34 of m8 keeps the local gain within 1.27 to 1} 300 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1510 0 1 {name=l129 lab=vctrl}
C {lab_pin.sym} 240 1540 0 0 {name=l130 lab=tankp}
C {lab_pin.sym} 280 1570 0 1 {name=l131 lab=vctrl}
C {lab_pin.sym} 280 1540 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=M11 l=1.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as m10} 560 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1510 0 1 {name=l133 lab=vctrl}
C {lab_pin.sym} 500 1540 0 0 {name=l134 lab=tankn}
C {lab_pin.sym} 540 1570 0 1 {name=l135 lab=vctrl}
C {lab_pin.sym} 540 1540 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1540 0 0 {name=C5 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
T {0.73 pf holds down the second-harmonic ripple on vctrl} 1080 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1510 0 1 {name=l140 lab=vctrl}
C {lab_pin.sym} 1040 1570 0 1 {name=l141 lab=vss}
