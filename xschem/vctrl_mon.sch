v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=pd_n}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=vctrl}
C {opin.sym} -400 -640 0 0 {name=p5 lab=vc_high}
C {opin.sym} -400 -600 0 0 {name=p6 lab=vc_low}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RA w=0.5u l=186.8u model=rppd body=vss spiceprefix=X b=0 m=1}
T {96 kohm, top of the 600 kohm string, 2 ua} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=nh}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RB w=0.5u l=759u model=rppd body=vss spiceprefix=X b=0 m=1}
T {390 kohm, nh at 0.84 vdd} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=nh}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=nl}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RC w=0.5u l=221.9u model=rppd body=vss spiceprefix=X b=0 m=1}
T {114 kohm, nl at 0.19 vdd} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=nl}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down switch, 4 ua at a few mv} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l7 lab=foot}
C {lab_pin.sym} 760 0 0 0 {name=l8 lab=pd_n}
C {lab_pin.sym} 800 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {high pair, narrow and long, large vgs keeps m1 saturated at 0.96 v on 1.14 v} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=oh}
C {lab_pin.sym} -20 260 0 0 {name=l12 lab=vctrl}
C {lab_pin.sym} 20 290 0 1 {name=l13 lab=tail_h}
C {lab_pin.sym} 20 260 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=M2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as m1} 300 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 230 0 1 {name=l15 lab=gh}
C {lab_pin.sym} 240 260 0 0 {name=l16 lab=nh}
C {lab_pin.sym} 280 290 0 1 {name=l17 lab=tail_h}
C {lab_pin.sym} 280 260 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=RTH w=0.5u l=1090u model=rppd body=vss spiceprefix=X b=0 m=1}
T {560 kohm tail, 0.9 ua from 0.5 v} 560 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 230 0 1 {name=l19 lab=tail_h}
C {lab_pin.sym} 520 290 0 1 {name=l20 lab=foot}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, wide for a small vgs, headroom for m1} 820 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 290 0 1 {name=l21 lab=gh}
C {lab_pin.sym} 760 260 0 0 {name=l22 lab=gh}
C {lab_pin.sym} 800 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 800 260 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as m3} 1080 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 290 0 1 {name=l25 lab=oh}
C {lab_pin.sym} 1020 260 0 0 {name=l26 lab=gh}
C {lab_pin.sym} 1060 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 260 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=M5 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four times m4, switches vc_high within a few mv of balance} 1340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 290 0 1 {name=l29 lab=vc_high}
C {lab_pin.sym} 1280 260 0 0 {name=l30 lab=oh}
C {lab_pin.sym} 1320 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1320 260 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=M6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down, 2 to 4 ua while flagged} 1600 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 230 0 1 {name=l33 lab=vc_high}
C {lab_pin.sym} 1540 260 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1580 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1580 260 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 260 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds oh high in power-down} 1860 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 290 0 1 {name=l37 lab=oh}
C {lab_pin.sym} 1800 260 0 0 {name=l38 lab=pd_n}
C {lab_pin.sym} 1840 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1840 260 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low pair in its own well, no body effect, 0.5 ua a side} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 550 0 1 {name=l41 lab=ol}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=vctrl}
C {lab_pin.sym} 20 490 0 1 {name=l43 lab=tail_l}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=tail_l}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as m8} 300 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 550 0 1 {name=l45 lab=gl}
C {lab_pin.sym} 240 520 0 0 {name=l46 lab=nl}
C {lab_pin.sym} 280 490 0 1 {name=l47 lab=tail_l}
C {lab_pin.sym} 280 520 0 1 {name=l48 lab=tail_l}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=RTL w=0.5u l=970u model=rppd body=vss spiceprefix=X b=0 m=1}
T {500 kohm tail, 1 ua from 0.5 v} 560 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 520 550 0 1 {name=l50 lab=tail_l}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror diode, long, gl stays below tail_l} 820 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 490 0 1 {name=l51 lab=gl}
C {lab_pin.sym} 760 520 0 0 {name=l52 lab=gl}
C {lab_pin.sym} 800 550 0 1 {name=l53 lab=foot}
C {lab_pin.sym} 800 520 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as m10} 1080 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 490 0 1 {name=l55 lab=ol}
C {lab_pin.sym} 1020 520 0 0 {name=l56 lab=gl}
C {lab_pin.sym} 1060 550 0 1 {name=l57 lab=foot}
C {lab_pin.sym} 1060 520 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice m11, on foot so that power-down leaves x high} 1340 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 490 0 1 {name=l59 lab=x}
C {lab_pin.sym} 1280 520 0 0 {name=l60 lab=ol}
C {lab_pin.sym} 1320 550 0 1 {name=l61 lab=foot}
C {lab_pin.sym} 1320 520 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 520 0 0 {name=M13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, below 1 ua while flagged} 1600 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 550 0 1 {name=l63 lab=x}
C {lab_pin.sym} 1540 520 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1580 490 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 520 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 520 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter} 1860 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 550 0 1 {name=l67 lab=vc_low}
C {lab_pin.sym} 1800 520 0 0 {name=l68 lab=x}
C {lab_pin.sym} 1840 490 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1840 520 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 520 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output inverter} 2120 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 490 0 1 {name=l71 lab=vc_low}
C {lab_pin.sym} 2060 520 0 0 {name=l72 lab=x}
C {lab_pin.sym} 2100 550 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2100 520 0 1 {name=l74 lab=vss}
C {capa.sym} 0 780 0 0 {name=cw_vctrl m=1 value=5f}
T {wire, 3 pins and 20 um} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 750 0 1 {name=l75 lab=vctrl}
C {lab_pin.sym} 0 810 0 1 {name=l76 lab=vss}
C {capa.sym} 260 780 0 0 {name=cw_oh m=1 value=5f}
T {wire, 4 pins and 10 um} 300 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 750 0 1 {name=l77 lab=oh}
C {lab_pin.sym} 260 810 0 1 {name=l78 lab=vss}
C {capa.sym} 520 780 0 0 {name=cw_ol m=1 value=4f}
T {wire, 3 pins and 10 um} 560 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 750 0 1 {name=l79 lab=ol}
C {lab_pin.sym} 520 810 0 1 {name=l80 lab=vss}
C {capa.sym} 780 780 0 0 {name=cw_nh m=1 value=7f}
T {wire, 3 pins and 40 um} 820 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 750 0 1 {name=l81 lab=nh}
C {lab_pin.sym} 780 810 0 1 {name=l82 lab=vss}
C {capa.sym} 1040 780 0 0 {name=cw_nl m=1 value=7f}
T {wire, 3 pins and 40 um} 1080 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 750 0 1 {name=l83 lab=nl}
C {lab_pin.sym} 1040 810 0 1 {name=l84 lab=vss}
C {capa.sym} 1300 780 0 0 {name=cw_gh m=1 value=4f}
T {wire, 3 pins and 10 um} 1340 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 750 0 1 {name=l85 lab=gh}
C {lab_pin.sym} 1300 810 0 1 {name=l86 lab=vss}
C {capa.sym} 1560 780 0 0 {name=cw_gl m=1 value=4f}
T {wire, 3 pins and 10 um} 1600 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 750 0 1 {name=l87 lab=gl}
C {lab_pin.sym} 1560 810 0 1 {name=l88 lab=vss}
C {capa.sym} 0 1040 0 0 {name=cw_tail_h m=1 value=4f}
T {wire, 3 pins and 10 um} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1010 0 1 {name=l89 lab=tail_h}
C {lab_pin.sym} 0 1070 0 1 {name=l90 lab=vss}
C {capa.sym} 260 1040 0 0 {name=cw_tail_l m=1 value=4f}
T {wire, 3 pins and 10 um} 300 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1010 0 1 {name=l91 lab=tail_l}
C {lab_pin.sym} 260 1070 0 1 {name=l92 lab=vss}
C {capa.sym} 520 1040 0 0 {name=cw_foot m=1 value=10f}
T {wire, 6 pins and 40 um} 560 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1010 0 1 {name=l93 lab=foot}
C {lab_pin.sym} 520 1070 0 1 {name=l94 lab=vss}
C {capa.sym} 780 1040 0 0 {name=cw_x m=1 value=5f}
T {wire, 4 pins and 10 um} 820 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1010 0 1 {name=l95 lab=x}
C {lab_pin.sym} 780 1070 0 1 {name=l96 lab=vss}
C {capa.sym} 1040 1040 0 0 {name=cw_vc_high m=1 value=4f}
T {wire, 3 pins and 10 um} 1080 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1010 0 1 {name=l97 lab=vc_high}
C {lab_pin.sym} 1040 1070 0 1 {name=l98 lab=vss}
C {capa.sym} 1300 1040 0 0 {name=cw_vc_low m=1 value=4f}
T {wire, 3 pins and 10 um} 1340 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1010 0 1 {name=l99 lab=vc_low}
C {lab_pin.sym} 1300 1070 0 1 {name=l100 lab=vss}
