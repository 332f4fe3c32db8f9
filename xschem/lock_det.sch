v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives rrf, small against its 29 kohm} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ref_s}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=ref_s}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares the rc ramp, drives two gates and the wire} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ref_n}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=ref_d}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=ref_d}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ref_n}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPF1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mpr1, both delays must match} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=fb_s}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as mnr1} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=fb_s}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mpr2} 40 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=fb_n}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=fb_d}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MNF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as mnr2} 300 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=fb_d}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=fb_n}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges flag well within the threshold} 560 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=flag}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=up}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=su}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as mnu1} 820 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=su}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=ref_d}
C {lab_pin.sym} 800 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as mnu1} 1080 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=flag}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=sd}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as mnu1} 1340 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=sd}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=fb_d}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch on flag, so a partial discharge settles to a level} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=flag}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=flag_b}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos} 300 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 370 0 1 {name=l53 lab=flag_b}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=flag}
C {lab_pin.sym} 280 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPK2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, so the stacks flip flag against it} 560 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=flag_b}
C {lab_pin.sym} 540 430 0 1 {name=l59 lab=flag}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNK2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, the precharge stack lifts flag against it} 820 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 370 0 1 {name=l61 lab=flag}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=flag_b}
C {lab_pin.sym} 800 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MPP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge once a logic cycle, 2 ns to do it} 1080 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=clk_logic}
C {lab_pin.sym} 1060 430 0 1 {name=l67 lab=p1}
C {lab_pin.sym} 1060 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MPP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ends the precharge as the up window opens} 1340 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 370 0 1 {name=l69 lab=p1}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=ref_d}
C {lab_pin.sym} 1320 430 0 1 {name=l71 lab=p2}
C {lab_pin.sym} 1320 400 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ends the precharge as the dn window opens} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=p2}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=fb_d}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=flag}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {register on the falling clk_logic edge, 100 mhz logic} 300 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 570 0 1 {name=l77 lab=sa}
C {lab_pin.sym} 240 600 0 0 {name=l78 lab=flag}
C {lab_pin.sym} 280 630 0 1 {name=l79 lab=sx}
C {lab_pin.sym} 280 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as mns1} 560 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 570 0 1 {name=l81 lab=sx}
C {lab_pin.sym} 500 600 0 0 {name=l82 lab=clk_logic}
C {lab_pin.sym} 540 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MPS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos} 820 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l86 lab=flag}
C {lab_pin.sym} 800 630 0 1 {name=l87 lab=sa}
C {lab_pin.sym} 800 600 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears sb while clk_logic is high} 1080 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 570 0 1 {name=l89 lab=sb}
C {lab_pin.sym} 1020 600 0 0 {name=l90 lab=clk_logic}
C {lab_pin.sym} 1060 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MPS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair lifts sb within the low phase} 1340 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l94 lab=clk_logic}
C {lab_pin.sym} 1320 630 0 1 {name=l95 lab=sy}
C {lab_pin.sym} 1320 600 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mps2} 40 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=sy}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=sa}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=sb}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MNS5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeps sb low while a flagged cycle is held, hot leakage lifts it} 300 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 770 0 1 {name=l101 lab=sb}
C {lab_pin.sym} 240 800 0 0 {name=l102 lab=phase_err}
C {lab_pin.sym} 280 830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MNS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the controller's input and its route} 560 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 770 0 1 {name=l105 lab=phase_err}
C {lab_pin.sym} 500 800 0 0 {name=l106 lab=sb}
C {lab_pin.sym} 540 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MPS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice mns4, series pair} 820 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 760 800 0 0 {name=l110 lab=clk_logic}
C {lab_pin.sym} 800 830 0 1 {name=l111 lab=sz}
C {lab_pin.sym} 800 800 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MPS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mps4} 1080 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 770 0 1 {name=l113 lab=sz}
C {lab_pin.sym} 1020 800 0 0 {name=l114 lab=sb}
C {lab_pin.sym} 1060 830 0 1 {name=l115 lab=phase_err}
C {lab_pin.sym} 1060 800 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RRF w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
T {rc of most of the delay, steadier over corners than the gates} 40 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 1 {name=l117 lab=ref_s}
C {lab_pin.sym} 0 1030 0 1 {name=l118 lab=ref_n}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=RFF w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
T {as rrf} 300 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 970 0 1 {name=l119 lab=fb_s}
C {lab_pin.sym} 260 1030 0 1 {name=l120 lab=fb_n}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CRF model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
T {with rrf most of the delay to ref_d} 40 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 1 {name=l121 lab=ref_n}
C {lab_pin.sym} 0 1230 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1200 0 0 {name=CFF model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
T {as crf} 300 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1170 0 1 {name=l123 lab=fb_n}
C {lab_pin.sym} 260 1230 0 1 {name=l124 lab=vss}
C {capa.sym} 520 1200 0 0 {name=cw_ref_d m=1 value=3f}
T {wire, 2 pins and 10 um} 560 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1170 0 1 {name=l125 lab=ref_d}
C {lab_pin.sym} 520 1230 0 1 {name=l126 lab=vss}
C {capa.sym} 780 1200 0 0 {name=cw_fb_d m=1 value=3f}
T {wire, 2 pins and 10 um} 820 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1170 0 1 {name=l127 lab=fb_d}
C {lab_pin.sym} 780 1230 0 1 {name=l128 lab=vss}
C {capa.sym} 1040 1200 0 0 {name=cw_flag m=1 value=4f}
T {wire, 4 pins, local route} 1080 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1170 0 1 {name=l129 lab=flag}
C {lab_pin.sym} 1040 1230 0 1 {name=l130 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=up}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=dn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=clk_logic}
C {opin.sym} -400 -260 0 0 {name=p8 lab=phase_err}
