v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -660 0 0 {name=p10 lab=preset}
C {opin.sym} -400 -640 0 0 {name=p5 lab=up}
C {opin.sym} -400 -600 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -560 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -520 0 0 {name=p8 lab=dnb}
C {opin.sym} -400 -480 0 0 {name=p9 lab=refb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIR l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {high threshold, the ref edge is sharp} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ref_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNIR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a quarter of the pmos, late on a rising edge} 340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ref_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPIF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the ref pmos less half, see mnif} 640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=fb_n}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNIF l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low threshold, early on the slow qb edge of the tspc stage} 940 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=fb_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {refb from the pin, keeps the flop off ref_n} 640 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 620 290 0 1 {name=l19 lab=refb}
C {lab_pin.sym} 620 260 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, equal edges} 940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 230 0 1 {name=l21 lab=refb}
C {lab_pin.sym} 880 260 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 920 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPRA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input gate, drives four gate inputs} 1240 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l26 lab=ref_n}
C {lab_pin.sym} 1220 290 0 1 {name=l27 lab=ra}
C {lab_pin.sym} 1220 260 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MPRA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 1540 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 260 0 0 {name=l30 lab=upi_b}
C {lab_pin.sym} 1520 290 0 1 {name=l31 lab=ra}
C {lab_pin.sym} 1520 260 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNRA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 2, as wide as the pull-ups} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=ra}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=ref_n}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=ra_s0}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MNRA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 340 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 490 0 1 {name=l37 lab=ra_s0}
C {lab_pin.sym} 280 520 0 0 {name=l38 lab=upi_b}
C {lab_pin.sym} 320 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPRB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, small fast logic} 640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l42 lab=ra}
C {lab_pin.sym} 620 550 0 1 {name=l43 lab=rb}
C {lab_pin.sym} 620 520 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MPRB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 940 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 490 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 880 520 0 0 {name=l46 lab=rc}
C {lab_pin.sym} 920 550 0 1 {name=l47 lab=rb}
C {lab_pin.sym} 920 520 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNRB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 2, as wide as the pull-ups} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 490 0 1 {name=l49 lab=rb}
C {lab_pin.sym} 1180 520 0 0 {name=l50 lab=ra}
C {lab_pin.sym} 1220 550 0 1 {name=l51 lab=rb_s0}
C {lab_pin.sym} 1220 520 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MNRB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 1540 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 490 0 1 {name=l53 lab=rb_s0}
C {lab_pin.sym} 1480 520 0 0 {name=l54 lab=rc}
C {lab_pin.sym} 1520 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 520 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPRC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, small fast logic} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=rb}
C {lab_pin.sym} 20 810 0 1 {name=l59 lab=rc}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MPRC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 340 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 750 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 280 780 0 0 {name=l62 lab=rstd}
C {lab_pin.sym} 320 810 0 1 {name=l63 lab=rc}
C {lab_pin.sym} 320 780 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MNRC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 2, as wide as the pull-ups} 640 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 750 0 1 {name=l65 lab=rc}
C {lab_pin.sym} 580 780 0 0 {name=l66 lab=rb}
C {lab_pin.sym} 620 810 0 1 {name=l67 lab=rc_s0}
C {lab_pin.sym} 620 780 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MNRC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 940 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 750 0 1 {name=l69 lab=rc_s0}
C {lab_pin.sym} 880 780 0 0 {name=l70 lab=rstd}
C {lab_pin.sym} 920 810 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MPRU0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output gate, drives the output stages} 1240 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 780 0 0 {name=l74 lab=ra}
C {lab_pin.sym} 1220 810 0 1 {name=l75 lab=upi_b}
C {lab_pin.sym} 1220 780 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MPRU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 1540 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1480 780 0 0 {name=l78 lab=rb}
C {lab_pin.sym} 1520 810 0 1 {name=l79 lab=upi_b}
C {lab_pin.sym} 1520 780 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPRU2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1010 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=rstd}
C {lab_pin.sym} 20 1070 0 1 {name=l83 lab=upi_b}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MNRU0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 3, wider than the pull-ups} 340 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1010 0 1 {name=l85 lab=upi_b}
C {lab_pin.sym} 280 1040 0 0 {name=l86 lab=ra}
C {lab_pin.sym} 320 1070 0 1 {name=l87 lab=ru_s0}
C {lab_pin.sym} 320 1040 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MNRU1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 640 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1010 0 1 {name=l89 lab=ru_s0}
C {lab_pin.sym} 580 1040 0 0 {name=l90 lab=rb}
C {lab_pin.sym} 620 1070 0 1 {name=l91 lab=ru_s1}
C {lab_pin.sym} 620 1040 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=MNRU2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 940 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1010 0 1 {name=l93 lab=ru_s1}
C {lab_pin.sym} 880 1040 0 0 {name=l94 lab=rstd}
C {lab_pin.sym} 920 1070 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 1040 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MPFA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input gate, as on the ref side} 1240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1010 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 1040 0 0 {name=l98 lab=fb_n}
C {lab_pin.sym} 1220 1070 0 1 {name=l99 lab=fa}
C {lab_pin.sym} 1220 1040 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=MPFA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 1540 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1010 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1480 1040 0 0 {name=l102 lab=dni_b}
C {lab_pin.sym} 1520 1070 0 1 {name=l103 lab=fa}
C {lab_pin.sym} 1520 1040 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNFA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 2, as wide as the pull-ups} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 1 {name=l105 lab=fa}
C {lab_pin.sym} -20 1300 0 0 {name=l106 lab=fb_n}
C {lab_pin.sym} 20 1330 0 1 {name=l107 lab=fa_s0}
C {lab_pin.sym} 20 1300 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MNFA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 340 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1270 0 1 {name=l109 lab=fa_s0}
C {lab_pin.sym} 280 1300 0 0 {name=l110 lab=dni_b}
C {lab_pin.sym} 320 1330 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MPFB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, as on the ref side} 640 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1270 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l114 lab=fa}
C {lab_pin.sym} 620 1330 0 1 {name=l115 lab=fbl}
C {lab_pin.sym} 620 1300 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MPFB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 940 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1270 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 880 1300 0 0 {name=l118 lab=fc}
C {lab_pin.sym} 920 1330 0 1 {name=l119 lab=fbl}
C {lab_pin.sym} 920 1300 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MNFB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 2, as wide as the pull-ups} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1270 0 1 {name=l121 lab=fbl}
C {lab_pin.sym} 1180 1300 0 0 {name=l122 lab=fa}
C {lab_pin.sym} 1220 1330 0 1 {name=l123 lab=fb_s0}
C {lab_pin.sym} 1220 1300 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MNFB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 1540 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1270 0 1 {name=l125 lab=fb_s0}
C {lab_pin.sym} 1480 1300 0 0 {name=l126 lab=fc}
C {lab_pin.sym} 1520 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1520 1300 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPFC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, as on the ref side} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l130 lab=fbl}
C {lab_pin.sym} 20 1590 0 1 {name=l131 lab=fc}
C {lab_pin.sym} 20 1560 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=MPFC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 340 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1530 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 280 1560 0 0 {name=l134 lab=rstd}
C {lab_pin.sym} 320 1590 0 1 {name=l135 lab=fc}
C {lab_pin.sym} 320 1560 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=MNFC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 2, as wide as the pull-ups} 640 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1530 0 1 {name=l137 lab=fc}
C {lab_pin.sym} 580 1560 0 0 {name=l138 lab=fbl}
C {lab_pin.sym} 620 1590 0 1 {name=l139 lab=fc_s0}
C {lab_pin.sym} 620 1560 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=MNFC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 940 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1530 0 1 {name=l141 lab=fc_s0}
C {lab_pin.sym} 880 1560 0 0 {name=l142 lab=rstd}
C {lab_pin.sym} 920 1590 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 920 1560 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=MPFD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output gate, as on the ref side} 1240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1530 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1180 1560 0 0 {name=l146 lab=fa}
C {lab_pin.sym} 1220 1590 0 1 {name=l147 lab=dni_b}
C {lab_pin.sym} 1220 1560 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1560 0 0 {name=MPFD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 1540 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1530 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1480 1560 0 0 {name=l150 lab=fbl}
C {lab_pin.sym} 1520 1590 0 1 {name=l151 lab=dni_b}
C {lab_pin.sym} 1520 1560 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPFD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 40 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1790 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l154 lab=rstd}
C {lab_pin.sym} 20 1850 0 1 {name=l155 lab=dni_b}
C {lab_pin.sym} 20 1820 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=MNFD0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 3, wider than the pull-ups} 340 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1790 0 1 {name=l157 lab=dni_b}
C {lab_pin.sym} 280 1820 0 0 {name=l158 lab=fa}
C {lab_pin.sym} 320 1850 0 1 {name=l159 lab=fd_s0}
C {lab_pin.sym} 320 1820 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1820 0 0 {name=MNFD1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 640 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1790 0 1 {name=l161 lab=fd_s0}
C {lab_pin.sym} 580 1820 0 0 {name=l162 lab=fbl}
C {lab_pin.sym} 620 1850 0 1 {name=l163 lab=fd_s1}
C {lab_pin.sym} 620 1820 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=MNFD2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 940 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1790 0 1 {name=l165 lab=fd_s1}
C {lab_pin.sym} 880 1820 0 0 {name=l166 lab=rstd}
C {lab_pin.sym} 920 1850 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 920 1820 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MPRS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset gate, strong enough for a short pulse} 1240 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1790 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1180 1820 0 0 {name=l170 lab=ra}
C {lab_pin.sym} 1220 1850 0 1 {name=l171 lab=rst}
C {lab_pin.sym} 1220 1820 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1820 0 0 {name=MPRS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 1540 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1790 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1480 1820 0 0 {name=l174 lab=rb}
C {lab_pin.sym} 1520 1850 0 1 {name=l175 lab=rst}
C {lab_pin.sym} 1520 1820 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPRS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2050 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l178 lab=fa}
C {lab_pin.sym} 20 2110 0 1 {name=l179 lab=rst}
C {lab_pin.sym} 20 2080 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2080 0 0 {name=MPRS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, same width} 340 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2050 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 280 2080 0 0 {name=l182 lab=fbl}
C {lab_pin.sym} 320 2110 0 1 {name=l183 lab=rst}
C {lab_pin.sym} 320 2080 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2080 0 0 {name=MNRS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 4, wider than the pull-ups} 640 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2050 0 1 {name=l185 lab=rst}
C {lab_pin.sym} 580 2080 0 0 {name=l186 lab=ra}
C {lab_pin.sym} 620 2110 0 1 {name=l187 lab=rs_s0}
C {lab_pin.sym} 620 2080 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2080 0 0 {name=MNRS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 940 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2050 0 1 {name=l189 lab=rs_s0}
C {lab_pin.sym} 880 2080 0 0 {name=l190 lab=rb}
C {lab_pin.sym} 920 2110 0 1 {name=l191 lab=rs_s1}
C {lab_pin.sym} 920 2080 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=MNRS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 1240 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2050 0 1 {name=l193 lab=rs_s1}
C {lab_pin.sym} 1180 2080 0 0 {name=l194 lab=fa}
C {lab_pin.sym} 1220 2110 0 1 {name=l195 lab=rs_s2}
C {lab_pin.sym} 1220 2080 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MNRS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the stack above} 1540 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2050 0 1 {name=l197 lab=rs_s2}
C {lab_pin.sym} 1480 2080 0 0 {name=l198 lab=fbl}
C {lab_pin.sym} 1520 2110 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1520 2080 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter, reset delay} 40 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2310 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 20 2370 0 1 {name=l203 lab=rst_1}
C {lab_pin.sym} 20 2340 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2340 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, equal edges} 340 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2310 0 1 {name=l205 lab=rst_1}
C {lab_pin.sym} 280 2340 0 0 {name=l206 lab=rst}
C {lab_pin.sym} 320 2370 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 320 2340 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2340 0 0 {name=MPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives six reset inputs; its rise ends the reset, not the pulse} 640 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2310 0 1 {name=l209 lab=rstd_p}
C {lab_pin.sym} 580 2340 0 0 {name=l210 lab=rst_1}
C {lab_pin.sym} 620 2370 0 1 {name=l211 lab=rstd}
C {lab_pin.sym} 620 2340 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2340 0 0 {name=MND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, equal edges} 940 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2310 0 1 {name=l213 lab=rstd}
C {lab_pin.sym} 880 2340 0 0 {name=l214 lab=rst_1}
C {lab_pin.sym} 920 2370 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 920 2340 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3900 0 0 {name=MPD3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {preset: series with mpd2, twice as wide so mpd2 sets the edge} 1240 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3870 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1180 3900 0 0 {name=l218 lab=preset}
C {lab_pin.sym} 1220 3930 0 1 {name=l219 lab=rstd_p}
C {lab_pin.sym} 1220 3900 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3900 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preset holds the detector in reset, static} 1540 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3870 0 1 {name=l221 lab=rstd}
C {lab_pin.sym} 1480 3900 0 0 {name=l222 lab=preset}
C {lab_pin.sym} 1520 3930 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1520 3900 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=MPUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage, light load on upi_b} 1240 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2310 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1180 2340 0 0 {name=l226 lab=upi_b}
C {lab_pin.sym} 1220 2370 0 1 {name=l227 lab=u_a}
C {lab_pin.sym} 1220 2340 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2340 0 0 {name=MNUA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, equal edges} 1540 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2310 0 1 {name=l229 lab=u_a}
C {lab_pin.sym} 1480 2340 0 0 {name=l230 lab=upi_b}
C {lab_pin.sym} 1520 2370 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1520 2340 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPUB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the 16 um main up switch} 40 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l234 lab=u_a}
C {lab_pin.sym} 20 2630 0 1 {name=l235 lab=upb}
C {lab_pin.sym} 20 2600 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=MNUB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down, main switch on early} 340 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2570 0 1 {name=l237 lab=upb}
C {lab_pin.sym} 280 2600 0 0 {name=l238 lab=u_a}
C {lab_pin.sym} 320 2630 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 320 2600 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MNUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on, one inverter delay} 1240 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2570 0 1 {name=l241 lab=upi_b}
C {lab_pin.sym} 1180 2600 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 1220 2630 0 1 {name=l243 lab=u_t}
C {lab_pin.sym} 1220 2600 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2600 0 0 {name=MPUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos of the pass gate} 1540 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2570 0 1 {name=l245 lab=upi_b}
C {lab_pin.sym} 1480 2600 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1520 2630 0 1 {name=l247 lab=u_t}
C {lab_pin.sym} 1520 2600 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MPUE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the 16 um dummy up switch} 40 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} -20 2860 0 0 {name=l250 lab=u_t}
C {lab_pin.sym} 20 2890 0 1 {name=l251 lab=up}
C {lab_pin.sym} 20 2860 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2860 0 0 {name=MNUE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as mnub} 340 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2830 0 1 {name=l253 lab=up}
C {lab_pin.sym} 280 2860 0 0 {name=l254 lab=u_t}
C {lab_pin.sym} 320 2890 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 320 2860 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2860 0 0 {name=MPDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same first stage on both sides} 1240 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2830 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1180 2860 0 0 {name=l258 lab=dni_b}
C {lab_pin.sym} 1220 2890 0 1 {name=l259 lab=d_a}
C {lab_pin.sym} 1220 2860 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2860 0 0 {name=MNDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos, equal edges} 1540 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2830 0 1 {name=l261 lab=d_a}
C {lab_pin.sym} 1480 2860 0 0 {name=l262 lab=dni_b}
C {lab_pin.sym} 1520 2890 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1520 2860 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MPDB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong pull-up, dummy down switch off late} 40 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3090 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} -20 3120 0 0 {name=l266 lab=d_a}
C {lab_pin.sym} 20 3150 0 1 {name=l267 lab=dnb}
C {lab_pin.sym} 20 3120 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3120 0 0 {name=MNDB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down} 340 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3090 0 1 {name=l269 lab=dnb}
C {lab_pin.sym} 280 3120 0 0 {name=l270 lab=d_a}
C {lab_pin.sym} 320 3150 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 320 3120 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3120 0 0 {name=MNDT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on, one inverter delay} 1240 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3090 0 1 {name=l273 lab=dni_b}
C {lab_pin.sym} 1180 3120 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 1220 3150 0 1 {name=l275 lab=d_t}
C {lab_pin.sym} 1220 3120 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3120 0 0 {name=MPDT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos of the pass gate} 1540 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3090 0 1 {name=l277 lab=dni_b}
C {lab_pin.sym} 1480 3120 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 1520 3150 0 1 {name=l279 lab=d_t}
C {lab_pin.sym} 1520 3120 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MPDE l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the 12 um main down switch, strong pull-up} 40 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3350 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} -20 3380 0 0 {name=l282 lab=d_t}
C {lab_pin.sym} 20 3410 0 1 {name=l283 lab=dn}
C {lab_pin.sym} 20 3380 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3380 0 0 {name=MNDE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down} 340 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3350 0 1 {name=l285 lab=dn}
C {lab_pin.sym} 280 3380 0 0 {name=l286 lab=d_t}
C {lab_pin.sym} 320 3410 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 320 3380 0 1 {name=l288 lab=vss}
C {capa.sym} 1200 3380 0 0 {name=cw_rstd m=1 value=6.5f}
T {wire, 5 pins and 15 um} 1240 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3350 0 1 {name=l289 lab=rstd}
C {lab_pin.sym} 1200 3410 0 1 {name=l290 lab=vss}
C {capa.sym} 1500 3380 0 0 {name=cw_up m=1 value=3f}
T {wire, 2 pins and 10 um} 1540 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 3350 0 1 {name=l291 lab=up}
C {lab_pin.sym} 1500 3410 0 1 {name=l292 lab=vss}
C {capa.sym} 0 3640 0 0 {name=cw_upb m=1 value=3f}
T {wire, 2 pins and 10 um} 40 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3610 0 1 {name=l293 lab=upb}
C {lab_pin.sym} 0 3670 0 1 {name=l294 lab=vss}
C {capa.sym} 300 3640 0 0 {name=cw_dn m=1 value=3f}
T {wire, 2 pins and 10 um} 340 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 3610 0 1 {name=l295 lab=dn}
C {lab_pin.sym} 300 3670 0 1 {name=l296 lab=vss}
C {capa.sym} 600 3640 0 0 {name=cw_dnb m=1 value=3f}
T {wire, 2 pins and 10 um} 640 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 3610 0 1 {name=l297 lab=dnb}
C {lab_pin.sym} 600 3670 0 1 {name=l298 lab=vss}
C {capa.sym} 900 3640 0 0 {name=cw_refb m=1 value=3f}
T {wire, 2 pins and 10 um} 940 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 3610 0 1 {name=l299 lab=refb}
C {lab_pin.sym} 900 3670 0 1 {name=l300 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 3640 0 0 {name=CRD model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
T {about 10 ff, stretches the reset to 185 ps at typ and 120 ps at fast} 1240 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3610 0 1 {name=l301 lab=rst_1}
C {lab_pin.sym} 1200 3670 0 1 {name=l302 lab=vss}
