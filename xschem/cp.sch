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
C {iopin.sym} -400 -240 0 0 {name=p15 lab=zero}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN0 l=2u w=10.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ib_cp diode, 7 fingers of the sink at 7.1 ua each} 640 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 230 0 1 {name=l9 lab=ib_cp}
C {lab_pin.sym} 580 260 0 0 {name=l10 lab=ib_cp}
C {lab_pin.sym} 620 290 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNS l=2u w=28.5u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
T {base sink, 19 fingers; 1.5/2 um fingers balance dibl and headroom} 940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 230 0 1 {name=l13 lab=snk_dn}
C {lab_pin.sym} 880 260 0 0 {name=l14 lab=gate_c}
C {lab_pin.sym} 920 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MNS0 l=2u w=10.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code bit 0, 7 fingers} 1540 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 230 0 1 {name=l17 lab=seg0}
C {lab_pin.sym} 1480 260 0 0 {name=l18 lab=gate_c}
C {lab_pin.sym} 1520 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1520 260 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MNS1 l=2u w=21u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code bit 1, 14 fingers} 340 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 490 0 1 {name=l21 lab=seg1}
C {lab_pin.sym} 280 520 0 0 {name=l22 lab=gate_c}
C {lab_pin.sym} 320 550 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MNS2 l=2u w=42u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code bit 2, 28 fingers} 940 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 490 0 1 {name=l25 lab=seg2}
C {lab_pin.sym} 880 520 0 0 {name=l26 lab=gate_c}
C {lab_pin.sym} 920 550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MSW0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code switch in the drain, a cascode when vcp is high; 2 um a finger of the bit} 640 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 750 0 1 {name=l29 lab=snk_dn}
C {lab_pin.sym} 580 780 0 0 {name=l30 lab=icp0}
C {lab_pin.sym} 620 810 0 1 {name=l31 lab=seg0}
C {lab_pin.sym} 620 780 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MSW1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice the one below} 1540 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 750 0 1 {name=l33 lab=snk_dn}
C {lab_pin.sym} 1480 780 0 0 {name=l34 lab=icp1}
C {lab_pin.sym} 1520 810 0 1 {name=l35 lab=seg1}
C {lab_pin.sym} 1520 780 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MSW2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice the one below} 640 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1010 0 1 {name=l37 lab=snk_dn}
C {lab_pin.sym} 580 1040 0 0 {name=l38 lab=icp2}
C {lab_pin.sym} 620 1070 0 1 {name=l39 lab=seg2}
C {lab_pin.sym} 620 1040 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=CG1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pf, keeps the kicks of src_up off pgate} 640 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1270 0 1 {name=l41 lab=pgate}
C {lab_pin.sym} 600 1330 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MPU l=0.26u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up source; room for 0.5 ma at 0.9 v slow} 940 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 880 1300 0 0 {name=l44 lab=pgate}
C {lab_pin.sym} 920 1330 0 1 {name=l45 lab=src_up}
C {lab_pin.sym} 920 1300 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MSU l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {main up switch, low drop for 0.9 v slow} 1540 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1270 0 1 {name=l47 lab=src_up}
C {lab_pin.sym} 1480 1300 0 0 {name=l48 lab=upb}
C {lab_pin.sym} 1520 1330 0 1 {name=l49 lab=vcp}
C {lab_pin.sym} 1520 1300 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MSUD l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as msu, so src_up stays put when steering} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 1 {name=l51 lab=src_up}
C {lab_pin.sym} -20 1560 0 0 {name=l52 lab=up}
C {lab_pin.sym} 20 1590 0 1 {name=l53 lab=vdum}
C {lab_pin.sym} 20 1560 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=MSD l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {main down switch, wide for the sink headroom at 0.3 v} 640 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1530 0 1 {name=l55 lab=vcp}
C {lab_pin.sym} 580 1560 0 0 {name=l56 lab=dn}
C {lab_pin.sym} 620 1590 0 1 {name=l57 lab=snk_dn}
C {lab_pin.sym} 620 1560 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=MSDD l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as msd} 940 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1530 0 1 {name=l59 lab=vdum}
C {lab_pin.sym} 880 1560 0 0 {name=l60 lab=dnb}
C {lab_pin.sym} 920 1590 0 1 {name=l61 lab=snk_dn}
C {lab_pin.sym} 920 1560 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=MNT l=2u w=10.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos pair tail, 50 ua from the sink bias} 340 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1790 0 1 {name=l65 lab=tail_n}
C {lab_pin.sym} 280 1820 0 0 {name=l66 lab=gate_c}
C {lab_pin.sym} 320 1850 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 320 1820 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=MNIP l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos pair, works from about 0.45 v up} 1540 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1790 0 1 {name=l69 lab=amp_a}
C {lab_pin.sym} 1480 1820 0 0 {name=l70 lab=vrep}
C {lab_pin.sym} 1520 1850 0 1 {name=l71 lab=tail_n}
C {lab_pin.sym} 1520 1820 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MNIM l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as mnip, on the c1 node} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2050 0 1 {name=l73 lab=amp_b}
C {lab_pin.sym} -20 2080 0 0 {name=l74 lab=zero}
C {lab_pin.sym} 20 2110 0 1 {name=l75 lab=tail_n}
C {lab_pin.sym} 20 2080 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2080 0 0 {name=MPIP l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos pair, ib_amp is its tail, works up to about 0.6 v} 340 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2050 0 1 {name=l77 lab=ib_amp}
C {lab_pin.sym} 280 2080 0 0 {name=l78 lab=vrep}
C {lab_pin.sym} 320 2110 0 1 {name=l79 lab=amp_c}
C {lab_pin.sym} 320 2080 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2080 0 0 {name=MPIM l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as mpip, on the c1 node} 640 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2050 0 1 {name=l81 lab=ib_amp}
C {lab_pin.sym} 580 2080 0 0 {name=l82 lab=zero}
C {lab_pin.sym} 620 2110 0 1 {name=l83 lab=amp_d}
C {lab_pin.sym} 620 2080 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2080 0 0 {name=MPDA l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode load, long against mirror offset} 940 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2050 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 880 2080 0 0 {name=l86 lab=amp_a}
C {lab_pin.sym} 920 2110 0 1 {name=l87 lab=amp_a}
C {lab_pin.sym} 920 2080 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=MPDB l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as mpda} 1240 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2050 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1180 2080 0 0 {name=l90 lab=amp_b}
C {lab_pin.sym} 1220 2110 0 1 {name=l91 lab=amp_b}
C {lab_pin.sym} 1220 2080 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MNDC l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load of the pmos pair} 1540 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2050 0 1 {name=l93 lab=amp_c}
C {lab_pin.sym} 1480 2080 0 0 {name=l94 lab=amp_c}
C {lab_pin.sym} 1520 2110 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 2080 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNDD l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as mndc} 40 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2310 0 1 {name=l97 lab=amp_d}
C {lab_pin.sym} -20 2340 0 0 {name=l98 lab=amp_d}
C {lab_pin.sym} 20 2370 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2340 0 0 {name=MPXB l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross mirror adds the two pairs} 340 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2310 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 280 2340 0 0 {name=l102 lab=amp_b}
C {lab_pin.sym} 320 2370 0 1 {name=l103 lab=amp_c}
C {lab_pin.sym} 320 2340 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2340 0 0 {name=MNXD l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of mndd} 640 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2310 0 1 {name=l105 lab=amp_a}
C {lab_pin.sym} 580 2340 0 0 {name=l106 lab=amp_d}
C {lab_pin.sym} 620 2370 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 620 2340 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2340 0 0 {name=MPO l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output, an eighth of mpda} 940 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2310 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 880 2340 0 0 {name=l110 lab=amp_a}
C {lab_pin.sym} 920 2370 0 1 {name=l111 lab=pgate}
C {lab_pin.sym} 920 2340 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=MNO l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output, an eighth of mndc} 1240 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2310 0 1 {name=l113 lab=pgate}
C {lab_pin.sym} 1180 2340 0 0 {name=l114 lab=amp_c}
C {lab_pin.sym} 1220 2370 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1220 2340 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2340 0 0 {name=CC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {2 pf miller capacitor over the replica source} 1540 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2310 0 1 {name=l117 lab=pgate}
C {lab_pin.sym} 1500 2370 0 1 {name=l118 lab=vrep}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNPV l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preset: vref holds vcp} 40 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 1 {name=l119 lab=vref}
C {lab_pin.sym} -20 2600 0 0 {name=l120 lab=preset}
C {lab_pin.sym} 20 2630 0 1 {name=l121 lab=vcp}
C {lab_pin.sym} 20 2600 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=MPPV l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as wide as mnpv, so their charges cancel at release} 340 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2570 0 1 {name=l123 lab=vcp}
C {lab_pin.sym} 280 2600 0 0 {name=l124 lab=preset_n}
C {lab_pin.sym} 320 2630 0 1 {name=l125 lab=vref}
C {lab_pin.sym} 320 2600 0 1 {name=l126 lab=vdd}
C {capa.sym} 0 3120 0 0 {name=cw_vcp m=1 value=10f}
T {wire, 6 pins and 40 um} 40 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3090 0 1 {name=l127 lab=vcp}
C {lab_pin.sym} 0 3150 0 1 {name=l128 lab=vss}
C {capa.sym} 300 3120 0 0 {name=cw_vdum m=1 value=6f}
T {wire, 3 pins and 30 um} 340 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 3090 0 1 {name=l129 lab=vdum}
C {lab_pin.sym} 300 3150 0 1 {name=l130 lab=vss}
C {capa.sym} 600 3120 0 0 {name=cw_src_up m=1 value=8f}
T {wire, 3 pins and 50 um} 640 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 3090 0 1 {name=l131 lab=src_up}
C {lab_pin.sym} 600 3150 0 1 {name=l132 lab=vss}
C {capa.sym} 900 3120 0 0 {name=cw_snk_dn m=1 value=8f}
T {wire, 6 pins and 20 um} 940 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 3090 0 1 {name=l133 lab=snk_dn}
C {lab_pin.sym} 900 3150 0 1 {name=l134 lab=vss}
C {capa.sym} 1200 3120 0 0 {name=cw_pgate m=1 value=7f}
T {wire, 6 pins and 10 um} 1240 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3090 0 1 {name=l135 lab=pgate}
C {lab_pin.sym} 1200 3150 0 1 {name=l136 lab=vss}
C {capa.sym} 0 3380 0 0 {name=cw_gate_c m=1 value=13f}
T {wire, 7 pins and 60 um} 40 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3350 0 1 {name=l137 lab=gate_c}
C {lab_pin.sym} 0 3410 0 1 {name=l138 lab=vss}
C {capa.sym} 600 3380 0 0 {name=cw_ib_cp m=1 value=6f}
T {wire, 3 pins and 30 um} 640 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 3350 0 1 {name=l139 lab=ib_cp}
C {lab_pin.sym} 600 3410 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 3640 0 0 {name=CG2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {same as cg1} 40 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3610 0 1 {name=l141 lab=pgate}
C {lab_pin.sym} 0 3670 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 3640 0 0 {name=RG w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 kohm with the sink gates keeps steering kicks off the diode} 940 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 3610 0 1 {name=l147 lab=ib_cp}
C {lab_pin.sym} 900 3670 0 1 {name=l148 lab=gate_c}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MNPZ l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preset: vref charges c1 directly, not through r1} 640 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2570 0 1 {name=l149 lab=vref}
C {lab_pin.sym} 580 2600 0 0 {name=l150 lab=preset}
C {lab_pin.sym} 620 2630 0 1 {name=l151 lab=zero}
C {lab_pin.sym} 620 2600 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=MPPZ l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as wide as mnpz} 940 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2570 0 1 {name=l153 lab=zero}
C {lab_pin.sym} 880 2600 0 0 {name=l154 lab=preset_n}
C {lab_pin.sym} 920 2630 0 1 {name=l155 lab=vref}
C {lab_pin.sym} 920 2600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MPUR l=0.26u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of mpu} 40 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3870 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} -20 3900 0 0 {name=l158 lab=pgate}
C {lab_pin.sym} 20 3930 0 1 {name=l159 lab=rep_up}
C {lab_pin.sym} 20 3900 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3900 0 0 {name=MSUR l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of msu, always on, so mpur sees the drop of msu} 340 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3870 0 1 {name=l161 lab=rep_up}
C {lab_pin.sym} 280 3900 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 320 3930 0 1 {name=l163 lab=vrep}
C {lab_pin.sym} 320 3900 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3900 0 0 {name=MSDR l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of msd, always on} 640 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3870 0 1 {name=l165 lab=vrep}
C {lab_pin.sym} 580 3900 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 620 3930 0 1 {name=l167 lab=rep_dn}
C {lab_pin.sym} 620 3900 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3900 0 0 {name=MNSR l=2u w=28.5u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of mns} 940 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3870 0 1 {name=l169 lab=rep_dn}
C {lab_pin.sym} 880 3900 0 0 {name=l170 lab=gate_c}
C {lab_pin.sym} 920 3930 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 920 3900 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3900 0 0 {name=MNSR0 l=2u w=10.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of mns0} 1240 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3870 0 1 {name=l173 lab=rep_seg0}
C {lab_pin.sym} 1180 3900 0 0 {name=l174 lab=gate_c}
C {lab_pin.sym} 1220 3930 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1220 3900 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3900 0 0 {name=MNSR1 l=2u w=21u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of mns1} 1540 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3870 0 1 {name=l177 lab=rep_seg1}
C {lab_pin.sym} 1480 3900 0 0 {name=l178 lab=gate_c}
C {lab_pin.sym} 1520 3930 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1520 3900 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MNSR2 l=2u w=42u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of mns2} 40 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4130 0 1 {name=l181 lab=rep_seg2}
C {lab_pin.sym} -20 4160 0 0 {name=l182 lab=gate_c}
C {lab_pin.sym} 20 4190 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 4160 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4160 0 0 {name=MSWR0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of msw0, the same code} 340 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 4130 0 1 {name=l185 lab=rep_dn}
C {lab_pin.sym} 280 4160 0 0 {name=l186 lab=icp0}
C {lab_pin.sym} 320 4190 0 1 {name=l187 lab=rep_seg0}
C {lab_pin.sym} 320 4160 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4160 0 0 {name=MSWR1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of msw1} 640 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 4130 0 1 {name=l189 lab=rep_dn}
C {lab_pin.sym} 580 4160 0 0 {name=l190 lab=icp1}
C {lab_pin.sym} 620 4190 0 1 {name=l191 lab=rep_seg1}
C {lab_pin.sym} 620 4160 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4160 0 0 {name=MSWR2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of msw2} 940 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 4130 0 1 {name=l193 lab=rep_dn}
C {lab_pin.sym} 880 4160 0 0 {name=l194 lab=icp2}
C {lab_pin.sym} 920 4190 0 1 {name=l195 lab=rep_seg2}
C {lab_pin.sym} 920 4160 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4420 0 0 {name=MNTB l=2u w=21u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer nmos tail, 100 ua} 40 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4390 0 1 {name=l197 lab=tail_b}
C {lab_pin.sym} -20 4420 0 0 {name=l198 lab=gate_c}
C {lab_pin.sym} 20 4450 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 20 4420 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4420 0 0 {name=MNBP l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer nmos pair, vcp on the diode side} 340 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 4390 0 1 {name=l201 lab=buf_p}
C {lab_pin.sym} 280 4420 0 0 {name=l202 lab=vcp}
C {lab_pin.sym} 320 4450 0 1 {name=l203 lab=tail_b}
C {lab_pin.sym} 320 4420 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4420 0 0 {name=MNBM l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as mnbp} 640 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 4390 0 1 {name=l205 lab=vdum}
C {lab_pin.sym} 580 4420 0 0 {name=l206 lab=vdum}
C {lab_pin.sym} 620 4450 0 1 {name=l207 lab=tail_b}
C {lab_pin.sym} 620 4420 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4420 0 0 {name=MPBD l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, short for speed, wide for the low drop at 0.9 v} 940 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 4390 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 880 4420 0 0 {name=l210 lab=buf_p}
C {lab_pin.sym} 920 4450 0 1 {name=l211 lab=buf_p}
C {lab_pin.sym} 920 4420 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4420 0 0 {name=MPBO l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as mpbd} 1240 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4390 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1180 4420 0 0 {name=l214 lab=buf_p}
C {lab_pin.sym} 1220 4450 0 1 {name=l215 lab=vdum}
C {lab_pin.sym} 1220 4420 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4420 0 0 {name=MPTB l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer pmos tail, a quarter of mpu} 1540 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 4390 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1480 4420 0 0 {name=l218 lab=pgate}
C {lab_pin.sym} 1520 4450 0 1 {name=l219 lab=tail_p}
C {lab_pin.sym} 1520 4420 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4680 0 0 {name=MPBP l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer pmos pair, vcp on the diode side} 40 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4650 0 1 {name=l221 lab=tail_p}
C {lab_pin.sym} -20 4680 0 0 {name=l222 lab=vcp}
C {lab_pin.sym} 20 4710 0 1 {name=l223 lab=buf_n}
C {lab_pin.sym} 20 4680 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4680 0 0 {name=MPBM l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as mpbp} 340 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 4650 0 1 {name=l225 lab=tail_p}
C {lab_pin.sym} 280 4680 0 0 {name=l226 lab=vdum}
C {lab_pin.sym} 320 4710 0 1 {name=l227 lab=vdum}
C {lab_pin.sym} 320 4680 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4680 0 0 {name=MNBD l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror diode, short for speed} 640 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 4650 0 1 {name=l229 lab=buf_n}
C {lab_pin.sym} 580 4680 0 0 {name=l230 lab=buf_n}
C {lab_pin.sym} 620 4710 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 620 4680 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4680 0 0 {name=MNBO l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as mnbd} 940 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 4650 0 1 {name=l233 lab=vdum}
C {lab_pin.sym} 880 4680 0 0 {name=l234 lab=buf_n}
C {lab_pin.sym} 920 4710 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 920 4680 0 1 {name=l236 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 4680 0 0 {name=CDUM model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
T {3 pf, the buffer pole} 1240 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 4650 0 1 {name=l237 lab=vdum}
C {lab_pin.sym} 1200 4710 0 1 {name=l238 lab=vss}
