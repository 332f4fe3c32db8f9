v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair must lift a within half a period} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=n3}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as m1} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {single device, light load on n3} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=n3}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge through m15 within the low phase} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=p4}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fall of b is the critical edge} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=y}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as m5} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=y}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lifts n3 and its wire against m8 and m9} 40 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=n3}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of m7, n3 fall within the high phase} 300 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=n3}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=z}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as m8} 560 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=z}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=b}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M10 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three quarters of m12, qb clocks the next flop or drives fb} 820 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=qb}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 800 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M11 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos width} 1080 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=qb}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=n3}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {next clk, 5 ff and wire at 4 ghz slow} 1340 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=q}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 1320 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos width} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=q}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
C {devices/capa.sym} 260 400 0 0 {name=cw_clk value=5f m=1}
T {4 pins and 10 um} 300 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 370 0 1 {name=l53 lab=clk}
C {lab_pin.sym} 260 430 0 1 {name=l54 lab=vss}
C {devices/capa.sym} 520 400 0 0 {name=cw_n3 value=6.8f m=1}
T {6 pins and 8 um, feedback across the cell} 560 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 1 {name=l55 lab=n3}
C {lab_pin.sym} 520 430 0 1 {name=l56 lab=vss}
C {devices/capa.sym} 780 400 0 0 {name=cw_qb value=4.3f m=1}
T {4 pins and 3 um} 820 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 370 0 1 {name=l57 lab=qb}
C {lab_pin.sym} 780 430 0 1 {name=l58 lab=vss}
C {devices/capa.sym} 1040 400 0 0 {name=cw_q value=2.5f m=1}
T {2 pins and 5 um} 1080 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 370 0 1 {name=l59 lab=q}
C {lab_pin.sym} 1040 430 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds b low in reset, m15 is off so nothing fights it} 1340 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 370 0 1 {name=l61 lab=b}
C {lab_pin.sym} 1280 400 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 1320 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the precharge in reset, wide so m4 keeps its speed} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=p4}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 20 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p61 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p62 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p63 lab=clk}
C {ipin.sym} -300 -240 0 0 {name=p66 lab=rst}
C {opin.sym} -300 -220 0 0 {name=p64 lab=q}
C {opin.sym} -300 -200 0 0 {name=p65 lab=qb}
