v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair at 5 ua/um: start-up gm at slow, q 10} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tankp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tankn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as m1} 340 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=tankn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=tankp}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 17x the diode: 0.86 ma before injection} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=tg}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, same length as the tail} 940 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=ib_ilfd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ib_ilfd}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=10.00e-6 l=10.00e-6 m=1 spiceprefix=X}
T {injection coupling, 10x the tail gate} 1240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=inj}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=tg}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {bias feed, 21 kohm, far above the gate at 6.4 ghz} 1540 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=ib_ilfd}
C {lab_pin.sym} 1500 30 0 1 {name=l20 lab=tg}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C2 model=cap_cmim w=10.00e-6 l=10.00e-6 m=1 spiceprefix=X}
T {dummy coupling, as c1} 1840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 1 {name=l21 lab=injb}
C {lab_pin.sym} 1800 30 0 1 {name=l22 lab=dg}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as r1} 2140 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 1 {name=l23 lab=ib_ilfd}
C {lab_pin.sym} 2100 30 0 1 {name=l24 lab=dg}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy gate, as m3, no current} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=dg}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {power-down inverter} 340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=pd_n}
C {lab_pin.sym} 320 250 0 1 {name=l31 lab=pd}
C {lab_pin.sym} 320 220 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down inverter} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 1 {name=l33 lab=pd}
C {lab_pin.sym} 580 220 0 0 {name=l34 lab=pd_n}
C {lab_pin.sym} 620 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the mirror off in power-down} 940 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 1 {name=l37 lab=ib_ilfd}
C {lab_pin.sym} 880 220 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 920 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=M9 l=0.5u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
T {accumulation half of the varactor, as the vco's m8} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 190 0 1 {name=l41 lab=vctrl}
C {lab_pin.sym} 1180 220 0 0 {name=l42 lab=tankp}
C {lab_pin.sym} 1220 250 0 1 {name=l43 lab=vctrl}
C {lab_pin.sym} 1220 220 0 1 {name=l44 lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=M10 l=0.5u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as m9} 1540 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 190 0 1 {name=l45 lab=vctrl}
C {lab_pin.sym} 1480 220 0 0 {name=l46 lab=tankn}
C {lab_pin.sym} 1520 250 0 1 {name=l47 lab=vctrl}
C {lab_pin.sym} 1520 220 0 1 {name=l48 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 1800 220 0 0 {name=C3 model=cap_cmim w=9.99e-6 l=9.99e-6 m=1 spiceprefix=X}
T {sets the code-16 centre on the vco band} 1840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 190 0 1 {name=l49 lab=tankp}
C {lab_pin.sym} 1800 250 0 1 {name=l50 lab=tankn}
C {sg13g2_pr/cap_cmim.sym} 2100 220 0 0 {name=CB3P model=cap_cmim w=11.45e-6 l=11.45e-6 m=1 spiceprefix=X}
T {band bit 3: 8 vco units} 2140 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 190 0 1 {name=l51 lab=tankp}
C {lab_pin.sym} 2100 250 0 1 {name=l52 lab=band3_p}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CB3N model=cap_cmim w=11.45e-6 l=11.45e-6 m=1 spiceprefix=X}
T {as above} 40 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 410 0 1 {name=l53 lab=tankn}
C {lab_pin.sym} 0 470 0 1 {name=l54 lab=band3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MB3S l=0.13u w=56u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 7 um a unit} 340 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 410 0 1 {name=l55 lab=band3_p}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=band3_x}
C {lab_pin.sym} 320 470 0 1 {name=l57 lab=band3_n}
C {lab_pin.sym} 320 440 0 1 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 600 440 0 0 {name=RB3P w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pulls the open switch to vdd} 640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 410 0 1 {name=l59 lab=band3_p}
C {lab_pin.sym} 600 470 0 1 {name=l60 lab=band3}
C {sg13g2_pr/rppd.sym} 900 440 0 0 {name=RB3N w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as above} 940 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 410 0 1 {name=l61 lab=band3_n}
C {lab_pin.sym} 900 470 0 1 {name=l62 lab=band3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control inverter} 1240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 410 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1180 440 0 0 {name=l64 lab=band3}
C {lab_pin.sym} 1220 470 0 1 {name=l65 lab=band3_x}
C {lab_pin.sym} 1220 440 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MB3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {control inverter} 1540 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 410 0 1 {name=l67 lab=band3_x}
C {lab_pin.sym} 1480 440 0 0 {name=l68 lab=band3}
C {lab_pin.sym} 1520 470 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1520 440 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 440 0 0 {name=CB2P model=cap_cmim w=8.10e-6 l=8.10e-6 m=1 spiceprefix=X}
T {band bit 2: 4 vco units} 1840 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 410 0 1 {name=l71 lab=tankp}
C {lab_pin.sym} 1800 470 0 1 {name=l72 lab=band2_p}
C {sg13g2_pr/cap_cmim.sym} 2100 440 0 0 {name=CB2N model=cap_cmim w=8.10e-6 l=8.10e-6 m=1 spiceprefix=X}
T {as above} 2140 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 410 0 1 {name=l73 lab=tankn}
C {lab_pin.sym} 2100 470 0 1 {name=l74 lab=band2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MB2S l=0.13u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 7 um a unit} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=band2_p}
C {lab_pin.sym} -20 660 0 0 {name=l76 lab=band2_x}
C {lab_pin.sym} 20 690 0 1 {name=l77 lab=band2_n}
C {lab_pin.sym} 20 660 0 1 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 300 660 0 0 {name=RB2P w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pulls the open switch to vdd} 340 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 630 0 1 {name=l79 lab=band2_p}
C {lab_pin.sym} 300 690 0 1 {name=l80 lab=band2}
C {sg13g2_pr/rppd.sym} 600 660 0 0 {name=RB2N w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as above} 640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 630 0 1 {name=l81 lab=band2_n}
C {lab_pin.sym} 600 690 0 1 {name=l82 lab=band2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control inverter} 940 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 880 660 0 0 {name=l84 lab=band2}
C {lab_pin.sym} 920 690 0 1 {name=l85 lab=band2_x}
C {lab_pin.sym} 920 660 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {control inverter} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=band2_x}
C {lab_pin.sym} 1180 660 0 0 {name=l88 lab=band2}
C {lab_pin.sym} 1220 690 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1220 660 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 660 0 0 {name=CB1P model=cap_cmim w=5.73e-6 l=5.73e-6 m=1 spiceprefix=X}
T {band bit 1: 2 vco units} 1540 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 630 0 1 {name=l91 lab=tankp}
C {lab_pin.sym} 1500 690 0 1 {name=l92 lab=band1_p}
C {sg13g2_pr/cap_cmim.sym} 1800 660 0 0 {name=CB1N model=cap_cmim w=5.73e-6 l=5.73e-6 m=1 spiceprefix=X}
T {as above} 1840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 630 0 1 {name=l93 lab=tankn}
C {lab_pin.sym} 1800 690 0 1 {name=l94 lab=band1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=MB1S l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 7 um a unit} 2140 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 630 0 1 {name=l95 lab=band1_p}
C {lab_pin.sym} 2080 660 0 0 {name=l96 lab=band1_x}
C {lab_pin.sym} 2120 690 0 1 {name=l97 lab=band1_n}
C {lab_pin.sym} 2120 660 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RB1P w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pulls the open switch to vdd} 40 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 850 0 1 {name=l99 lab=band1_p}
C {lab_pin.sym} 0 910 0 1 {name=l100 lab=band1}
C {sg13g2_pr/rppd.sym} 300 880 0 0 {name=RB1N w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as above} 340 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 850 0 1 {name=l101 lab=band1_n}
C {lab_pin.sym} 300 910 0 1 {name=l102 lab=band1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control inverter} 640 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 850 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 580 880 0 0 {name=l104 lab=band1}
C {lab_pin.sym} 620 910 0 1 {name=l105 lab=band1_x}
C {lab_pin.sym} 620 880 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {control inverter} 940 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 850 0 1 {name=l107 lab=band1_x}
C {lab_pin.sym} 880 880 0 0 {name=l108 lab=band1}
C {lab_pin.sym} 920 910 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 920 880 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 880 0 0 {name=CB0P model=cap_cmim w=4.05e-6 l=4.05e-6 m=1 spiceprefix=X}
T {band bit 0: 1 vco units} 1240 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 850 0 1 {name=l111 lab=tankp}
C {lab_pin.sym} 1200 910 0 1 {name=l112 lab=band0_p}
C {sg13g2_pr/cap_cmim.sym} 1500 880 0 0 {name=CB0N model=cap_cmim w=4.05e-6 l=4.05e-6 m=1 spiceprefix=X}
T {as above} 1540 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 850 0 1 {name=l113 lab=tankn}
C {lab_pin.sym} 1500 910 0 1 {name=l114 lab=band0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=MB0S l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 7 um a unit} 1840 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 850 0 1 {name=l115 lab=band0_p}
C {lab_pin.sym} 1780 880 0 0 {name=l116 lab=band0_x}
C {lab_pin.sym} 1820 910 0 1 {name=l117 lab=band0_n}
C {lab_pin.sym} 1820 880 0 1 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 880 0 0 {name=RB0P w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pulls the open switch to vdd} 2140 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 850 0 1 {name=l119 lab=band0_p}
C {lab_pin.sym} 2100 910 0 1 {name=l120 lab=band0}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RB0N w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as above} 40 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1070 0 1 {name=l121 lab=band0_n}
C {lab_pin.sym} 0 1130 0 1 {name=l122 lab=band0}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control inverter} 340 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1070 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l124 lab=band0}
C {lab_pin.sym} 320 1130 0 1 {name=l125 lab=band0_x}
C {lab_pin.sym} 320 1100 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MB0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {control inverter} 640 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1070 0 1 {name=l127 lab=band0_x}
C {lab_pin.sym} 580 1100 0 0 {name=l128 lab=band0}
C {lab_pin.sym} 620 1130 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 620 1100 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1100 0 0 {name=CO4P model=cap_cmim w=12.65e-6 l=12.65e-6 m=1 spiceprefix=X}
T {offset bit 4: 16 units of 0.5 %} 940 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1070 0 1 {name=l131 lab=tankp}
C {lab_pin.sym} 900 1130 0 1 {name=l132 lab=offset4_p}
C {sg13g2_pr/cap_cmim.sym} 1200 1100 0 0 {name=CO4N model=cap_cmim w=12.65e-6 l=12.65e-6 m=1 spiceprefix=X}
T {as above} 1240 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1070 0 1 {name=l133 lab=tankn}
C {lab_pin.sym} 1200 1130 0 1 {name=l134 lab=offset4_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MO4S l=0.13u w=68.8u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 4.3 um a unit} 1540 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1070 0 1 {name=l135 lab=offset4_p}
C {lab_pin.sym} 1480 1100 0 0 {name=l136 lab=offset4_x}
C {lab_pin.sym} 1520 1130 0 1 {name=l137 lab=offset4_n}
C {lab_pin.sym} 1520 1100 0 1 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1100 0 0 {name=RO4P w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pulls the open switch to vdd} 1840 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1070 0 1 {name=l139 lab=offset4_p}
C {lab_pin.sym} 1800 1130 0 1 {name=l140 lab=offset4}
C {sg13g2_pr/rppd.sym} 2100 1100 0 0 {name=RO4N w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as above} 2140 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1070 0 1 {name=l141 lab=offset4_n}
C {lab_pin.sym} 2100 1130 0 1 {name=l142 lab=offset4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MO4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control inverter} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l144 lab=offset4}
C {lab_pin.sym} 20 1350 0 1 {name=l145 lab=offset4_x}
C {lab_pin.sym} 20 1320 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MO4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {control inverter} 340 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1290 0 1 {name=l147 lab=offset4_x}
C {lab_pin.sym} 280 1320 0 0 {name=l148 lab=offset4}
C {lab_pin.sym} 320 1350 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 320 1320 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1320 0 0 {name=CO3P model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
T {offset bit 3: 8 units of 0.5 %} 640 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1290 0 1 {name=l151 lab=tankp}
C {lab_pin.sym} 600 1350 0 1 {name=l152 lab=offset3_p}
C {sg13g2_pr/cap_cmim.sym} 900 1320 0 0 {name=CO3N model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
T {as above} 940 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1290 0 1 {name=l153 lab=tankn}
C {lab_pin.sym} 900 1350 0 1 {name=l154 lab=offset3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=MO3S l=0.13u w=34.4u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 4.3 um a unit} 1240 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1290 0 1 {name=l155 lab=offset3_p}
C {lab_pin.sym} 1180 1320 0 0 {name=l156 lab=offset3_x}
C {lab_pin.sym} 1220 1350 0 1 {name=l157 lab=offset3_n}
C {lab_pin.sym} 1220 1320 0 1 {name=l158 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1320 0 0 {name=RO3P w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pulls the open switch to vdd} 1540 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1290 0 1 {name=l159 lab=offset3_p}
C {lab_pin.sym} 1500 1350 0 1 {name=l160 lab=offset3}
C {sg13g2_pr/rppd.sym} 1800 1320 0 0 {name=RO3N w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as above} 1840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1290 0 1 {name=l161 lab=offset3_n}
C {lab_pin.sym} 1800 1350 0 1 {name=l162 lab=offset3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1320 0 0 {name=MO3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control inverter} 2140 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1290 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2080 1320 0 0 {name=l164 lab=offset3}
C {lab_pin.sym} 2120 1350 0 1 {name=l165 lab=offset3_x}
C {lab_pin.sym} 2120 1320 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MO3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {control inverter} 40 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1510 0 1 {name=l167 lab=offset3_x}
C {lab_pin.sym} -20 1540 0 0 {name=l168 lab=offset3}
C {lab_pin.sym} 20 1570 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1540 0 0 {name=CO2P model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
T {offset bit 2: 4 units of 0.5 %} 340 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1510 0 1 {name=l171 lab=tankp}
C {lab_pin.sym} 300 1570 0 1 {name=l172 lab=offset2_p}
C {sg13g2_pr/cap_cmim.sym} 600 1540 0 0 {name=CO2N model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
T {as above} 640 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1510 0 1 {name=l173 lab=tankn}
C {lab_pin.sym} 600 1570 0 1 {name=l174 lab=offset2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=MO2S l=0.13u w=17.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 4.3 um a unit} 940 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1510 0 1 {name=l175 lab=offset2_p}
C {lab_pin.sym} 880 1540 0 0 {name=l176 lab=offset2_x}
C {lab_pin.sym} 920 1570 0 1 {name=l177 lab=offset2_n}
C {lab_pin.sym} 920 1540 0 1 {name=l178 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1540 0 0 {name=RO2P w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pulls the open switch to vdd} 1240 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1510 0 1 {name=l179 lab=offset2_p}
C {lab_pin.sym} 1200 1570 0 1 {name=l180 lab=offset2}
C {sg13g2_pr/rppd.sym} 1500 1540 0 0 {name=RO2N w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as above} 1540 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1510 0 1 {name=l181 lab=offset2_n}
C {lab_pin.sym} 1500 1570 0 1 {name=l182 lab=offset2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1540 0 0 {name=MO2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control inverter} 1840 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1510 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1780 1540 0 0 {name=l184 lab=offset2}
C {lab_pin.sym} 1820 1570 0 1 {name=l185 lab=offset2_x}
C {lab_pin.sym} 1820 1540 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1540 0 0 {name=MO2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {control inverter} 2140 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1510 0 1 {name=l187 lab=offset2_x}
C {lab_pin.sym} 2080 1540 0 0 {name=l188 lab=offset2}
C {lab_pin.sym} 2120 1570 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2120 1540 0 1 {name=l190 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=CO1P model=cap_cmim w=4.47e-6 l=4.47e-6 m=1 spiceprefix=X}
T {offset bit 1: 2 units of 0.5 %} 40 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1730 0 1 {name=l191 lab=tankp}
C {lab_pin.sym} 0 1790 0 1 {name=l192 lab=offset1_p}
C {sg13g2_pr/cap_cmim.sym} 300 1760 0 0 {name=CO1N model=cap_cmim w=4.47e-6 l=4.47e-6 m=1 spiceprefix=X}
T {as above} 340 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1730 0 1 {name=l193 lab=tankn}
C {lab_pin.sym} 300 1790 0 1 {name=l194 lab=offset1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1760 0 0 {name=MO1S l=0.13u w=8.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 4.3 um a unit} 640 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1730 0 1 {name=l195 lab=offset1_p}
C {lab_pin.sym} 580 1760 0 0 {name=l196 lab=offset1_x}
C {lab_pin.sym} 620 1790 0 1 {name=l197 lab=offset1_n}
C {lab_pin.sym} 620 1760 0 1 {name=l198 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1760 0 0 {name=RO1P w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pulls the open switch to vdd} 940 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1730 0 1 {name=l199 lab=offset1_p}
C {lab_pin.sym} 900 1790 0 1 {name=l200 lab=offset1}
C {sg13g2_pr/rppd.sym} 1200 1760 0 0 {name=RO1N w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as above} 1240 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1730 0 1 {name=l201 lab=offset1_n}
C {lab_pin.sym} 1200 1790 0 1 {name=l202 lab=offset1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1760 0 0 {name=MO1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control inverter} 1540 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1730 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1480 1760 0 0 {name=l204 lab=offset1}
C {lab_pin.sym} 1520 1790 0 1 {name=l205 lab=offset1_x}
C {lab_pin.sym} 1520 1760 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1760 0 0 {name=MO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {control inverter} 1840 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1730 0 1 {name=l207 lab=offset1_x}
C {lab_pin.sym} 1780 1760 0 0 {name=l208 lab=offset1}
C {lab_pin.sym} 1820 1790 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1820 1760 0 1 {name=l210 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1760 0 0 {name=CO0P model=cap_cmim w=3.16e-6 l=3.16e-6 m=1 spiceprefix=X}
T {offset bit 0: 1 units of 0.5 %} 2140 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1730 0 1 {name=l211 lab=tankp}
C {lab_pin.sym} 2100 1790 0 1 {name=l212 lab=offset0_p}
C {sg13g2_pr/cap_cmim.sym} 0 1980 0 0 {name=CO0N model=cap_cmim w=3.16e-6 l=3.16e-6 m=1 spiceprefix=X}
T {as above} 40 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1950 0 1 {name=l213 lab=tankn}
C {lab_pin.sym} 0 2010 0 1 {name=l214 lab=offset0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1980 0 0 {name=MO0S l=0.13u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 4.3 um a unit} 340 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1950 0 1 {name=l215 lab=offset0_p}
C {lab_pin.sym} 280 1980 0 0 {name=l216 lab=offset0_x}
C {lab_pin.sym} 320 2010 0 1 {name=l217 lab=offset0_n}
C {lab_pin.sym} 320 1980 0 1 {name=l218 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1980 0 0 {name=RO0P w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {pulls the open switch to vdd} 640 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1950 0 1 {name=l219 lab=offset0_p}
C {lab_pin.sym} 600 2010 0 1 {name=l220 lab=offset0}
C {sg13g2_pr/rppd.sym} 900 1980 0 0 {name=RO0N w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as above} 940 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1950 0 1 {name=l221 lab=offset0_n}
C {lab_pin.sym} 900 2010 0 1 {name=l222 lab=offset0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1980 0 0 {name=MO0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {control inverter} 1240 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1950 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1180 1980 0 0 {name=l224 lab=offset0}
C {lab_pin.sym} 1220 2010 0 1 {name=l225 lab=offset0_x}
C {lab_pin.sym} 1220 1980 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1980 0 0 {name=MO0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {control inverter} 1540 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1950 0 1 {name=l227 lab=offset0_x}
C {lab_pin.sym} 1480 1980 0 0 {name=l228 lab=offset0}
C {lab_pin.sym} 1520 2010 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1520 1980 0 1 {name=l230 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1980 0 0 {name=C4 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
T {coupling, 8x the inverter input} 1840 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1950 0 1 {name=l231 lab=tankp}
C {lab_pin.sym} 1800 2010 0 1 {name=l232 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 2100 1980 0 0 {name=C5 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
T {as c4} 2140 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1950 0 1 {name=l233 lab=tankn}
C {lab_pin.sym} 2100 2010 0 1 {name=l234 lab=an}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {self-bias at the trip point, 21 kohm} 40 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2170 0 1 {name=l235 lab=ap}
C {lab_pin.sym} 0 2230 0 1 {name=l236 lab=bp}
C {sg13g2_pr/rppd.sym} 300 2200 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as r3} 340 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2170 0 1 {name=l237 lab=an}
C {lab_pin.sym} 300 2230 0 1 {name=l238 lab=bn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=M1PP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gain at 3 ghz in the slow corner} 640 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2170 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 580 2200 0 0 {name=l240 lab=ap}
C {lab_pin.sym} 620 2230 0 1 {name=l241 lab=bp}
C {lab_pin.sym} 620 2200 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=M1PN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain at 3 ghz in the slow corner} 940 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2170 0 1 {name=l243 lab=bp}
C {lab_pin.sym} 880 2200 0 0 {name=l244 lab=ap}
C {lab_pin.sym} 920 2230 0 1 {name=l245 lab=vfoot}
C {lab_pin.sym} 920 2200 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=M2PP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gain at 3 ghz in the slow corner} 1240 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2170 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1180 2200 0 0 {name=l248 lab=bp}
C {lab_pin.sym} 1220 2230 0 1 {name=l249 lab=cp}
C {lab_pin.sym} 1220 2200 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=M2PN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain at 3 ghz in the slow corner} 1540 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2170 0 1 {name=l251 lab=cp}
C {lab_pin.sym} 1480 2200 0 0 {name=l252 lab=bp}
C {lab_pin.sym} 1520 2230 0 1 {name=l253 lab=vfoot}
C {lab_pin.sym} 1520 2200 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2200 0 0 {name=M3PP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {self-biased last stage, full swing into the flop at slow} 1840 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2170 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1780 2200 0 0 {name=l256 lab=dp}
C {lab_pin.sym} 1820 2230 0 1 {name=l257 lab=outn}
C {lab_pin.sym} 1820 2200 0 1 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2200 0 0 {name=M3PN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, trip point near mid-supply} 2140 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2170 0 1 {name=l259 lab=outn}
C {lab_pin.sym} 2080 2200 0 0 {name=l260 lab=dp}
C {lab_pin.sym} 2120 2230 0 1 {name=l261 lab=vfoot}
C {lab_pin.sym} 2120 2200 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=M1NP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gain at 3 ghz in the slow corner} 40 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2390 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} -20 2420 0 0 {name=l264 lab=an}
C {lab_pin.sym} 20 2450 0 1 {name=l265 lab=bn}
C {lab_pin.sym} 20 2420 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2420 0 0 {name=M1NN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain at 3 ghz in the slow corner} 340 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2390 0 1 {name=l267 lab=bn}
C {lab_pin.sym} 280 2420 0 0 {name=l268 lab=an}
C {lab_pin.sym} 320 2450 0 1 {name=l269 lab=vfoot}
C {lab_pin.sym} 320 2420 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2420 0 0 {name=M2NP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gain at 3 ghz in the slow corner} 640 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2390 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 580 2420 0 0 {name=l272 lab=bn}
C {lab_pin.sym} 620 2450 0 1 {name=l273 lab=cn}
C {lab_pin.sym} 620 2420 0 1 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2420 0 0 {name=M2NN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain at 3 ghz in the slow corner} 940 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2390 0 1 {name=l275 lab=cn}
C {lab_pin.sym} 880 2420 0 0 {name=l276 lab=bn}
C {lab_pin.sym} 920 2450 0 1 {name=l277 lab=vfoot}
C {lab_pin.sym} 920 2420 0 1 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2420 0 0 {name=M3NP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as m3pp} 1240 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2390 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1180 2420 0 0 {name=l280 lab=dn}
C {lab_pin.sym} 1220 2450 0 1 {name=l281 lab=outp}
C {lab_pin.sym} 1220 2420 0 1 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2420 0 0 {name=M3NN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as m3pn} 1540 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2390 0 1 {name=l283 lab=outp}
C {lab_pin.sym} 1480 2420 0 0 {name=l284 lab=dn}
C {lab_pin.sym} 1520 2450 0 1 {name=l285 lab=vfoot}
C {lab_pin.sym} 1520 2420 0 1 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2420 0 0 {name=M11 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer footer, off in power-down, wide for the last stage} 1840 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2390 0 1 {name=l287 lab=vfoot}
C {lab_pin.sym} 1780 2420 0 0 {name=l288 lab=pd_n}
C {lab_pin.sym} 1820 2450 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 1820 2420 0 1 {name=l290 lab=vss}
C {devices/capa.sym} 2100 2420 0 0 {name=cw_tankp m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {14 pins, 60 um} 2140 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 2390 0 1 {name=l291 lab=tankp}
C {lab_pin.sym} 2100 2450 0 1 {name=l292 lab=vss}
C {devices/capa.sym} 0 2640 0 0 {name=cw_tankn m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {14 pins, 60 um} 40 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2610 0 1 {name=l293 lab=tankn}
C {lab_pin.sym} 0 2670 0 1 {name=l294 lab=vss}
C {devices/capa.sym} 300 2640 0 0 {name=cw_tail m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {3 pins, 20 um} 340 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2610 0 1 {name=l295 lab=tail}
C {lab_pin.sym} 300 2670 0 1 {name=l296 lab=vss}
C {devices/capa.sym} 600 2640 0 0 {name=cw_tg m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {3 pins, short route} 640 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2610 0 1 {name=l297 lab=tg}
C {lab_pin.sym} 600 2670 0 1 {name=l298 lab=vss}
C {devices/capa.sym} 900 2640 0 0 {name=cw_outp m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {2 pins, 30 um} 940 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2610 0 1 {name=l299 lab=outp}
C {lab_pin.sym} 900 2670 0 1 {name=l300 lab=vss}
C {devices/capa.sym} 1200 2640 0 0 {name=cw_outn m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {2 pins, 30 um} 1240 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2610 0 1 {name=l301 lab=outn}
C {lab_pin.sym} 1200 2670 0 1 {name=l302 lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=tankp}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=tankn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=inj}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=injb}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=band3}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=band2}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=band1}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=band0}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=offset4}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=offset3}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=offset2}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=offset1}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=offset0}
C {ipin.sym} -400 -280 0 0 {name=p17 lab=ib_ilfd}
C {ipin.sym} -400 -260 0 0 {name=p18 lab=pd_n}
C {opin.sym} -400 -240 0 0 {name=p19 lab=outp}
C {opin.sym} -400 -220 0 0 {name=p20 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2640 0 0 {name=M12 l=1.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inversion half of the varactor, as the vco's m10} 1540 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2610 0 1 {name=l303 lab=vctrl}
C {lab_pin.sym} 1480 2640 0 0 {name=l304 lab=tankp}
C {lab_pin.sym} 1520 2670 0 1 {name=l305 lab=vctrl}
C {lab_pin.sym} 1520 2640 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2640 0 0 {name=M13 l=1.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as m12} 1840 2560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2610 0 1 {name=l307 lab=vctrl}
C {lab_pin.sym} 1780 2640 0 0 {name=l308 lab=tankn}
C {lab_pin.sym} 1820 2670 0 1 {name=l309 lab=vctrl}
C {lab_pin.sym} 1820 2640 0 1 {name=l310 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2860 0 0 {name=C6 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
T {coupling, about five times the last stage's gate} 40 2780 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2830 0 1 {name=l311 lab=cp}
C {lab_pin.sym} 0 2890 0 1 {name=l312 lab=dp}
C {sg13g2_pr/cap_cmim.sym} 300 2860 0 0 {name=C7 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
T {as c6} 340 2780 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2830 0 1 {name=l313 lab=cn}
C {lab_pin.sym} 300 2890 0 1 {name=l314 lab=dn}
C {sg13g2_pr/rppd.sym} 600 2860 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {self-bias of the last stage, which holds its duty near half} 640 2780 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2830 0 1 {name=l315 lab=dp}
C {lab_pin.sym} 600 2890 0 1 {name=l316 lab=outn}
C {sg13g2_pr/rppd.sym} 900 2860 0 0 {name=R6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as r5} 940 2780 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2830 0 1 {name=l317 lab=dn}
C {lab_pin.sym} 900 2890 0 1 {name=l318 lab=outp}
