v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion at 5.7 ua, 5 um fingers} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN2 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {eight times mn1, 93 mv on r1} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=rs}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=1u l=65.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {17 kohm, 5.7 ua a branch at typ} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=rs}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core mirror, 5 um fingers} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 800 0 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mp1} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 1060 0 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN3 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as mn1, copies the core current to po} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l19 lab=po}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of mp2, 2.8 ua into mc1} 40 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=follow}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MC1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vgs 0.27 v, falls 0.33 mv/k} 300 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 170 0 1 {name=l27 lab=follow}
C {lab_pin.sym} 240 200 0 0 {name=l28 lab=ctat}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MC2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, puts the vgs of mc1 on r2} 560 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 170 0 1 {name=l31 lab=po}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=follow}
C {lab_pin.sym} 540 230 0 1 {name=l33 lab=ctat}
C {lab_pin.sym} 540 200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R2 w=1u l=57.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {15 kohm, 18 ua of vgs / r2 at typ} 820 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 170 0 1 {name=l35 lab=ctat}
C {lab_pin.sym} 780 230 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MP4 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sums both currents, 25 ua at typ} 1080 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=po}
C {lab_pin.sym} 1060 230 0 1 {name=l39 lab=po}
C {lab_pin.sym} 1060 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MO1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice mp4, saturated at 0.24 v} 1340 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=po}
C {lab_pin.sym} 1320 230 0 1 {name=l43 lab=ib_cp}
C {lab_pin.sym} 1320 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MO2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mo1} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=po}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=ib_vco}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MO3 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mo1} 300 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 240 400 0 0 {name=l50 lab=po}
C {lab_pin.sym} 280 430 0 1 {name=l51 lab=ib_ilfd}
C {lab_pin.sym} 280 400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MO4 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mo1} 560 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=po}
C {lab_pin.sym} 540 430 0 1 {name=l55 lab=ib_buf}
C {lab_pin.sym} 540 400 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MO5 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mo1} 820 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 760 400 0 0 {name=l58 lab=po}
C {lab_pin.sym} 800 430 0 1 {name=l59 lab=ib_amp}
C {lab_pin.sym} 800 400 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd_n inverter} 1080 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l62 lab=pd_n}
C {lab_pin.sym} 1060 430 0 1 {name=l63 lab=pd}
C {lab_pin.sym} 1060 400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd_n inverter} 1340 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 370 0 1 {name=l65 lab=pd}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=pd_n}
C {lab_pin.sym} 1320 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds every output off in power-down} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=pd_n}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=po}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {empties nb in power-down} 300 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 570 0 1 {name=l73 lab=nb}
C {lab_pin.sym} 240 600 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 280 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds mc2 off in power-down} 560 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 570 0 1 {name=l77 lab=follow}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 540 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, below 1 ua} 820 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 800 630 0 1 {name=l83 lab=su}
C {lab_pin.sym} 800 600 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MS2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, outweighs ms1 at the low nb of the core} 1080 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 570 0 1 {name=l85 lab=su}
C {lab_pin.sym} 1020 600 0 0 {name=l86 lab=nb}
C {lab_pin.sym} 1060 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up injection pb to nb} 1340 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 570 0 1 {name=l89 lab=pb}
C {lab_pin.sym} 1280 600 0 0 {name=l90 lab=su}
C {lab_pin.sym} 1320 630 0 1 {name=l91 lab=nb}
C {lab_pin.sym} 1320 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds su low in power-down} 40 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l93 lab=su}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=pd}
C {lab_pin.sym} 20 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l96 lab=vss}
C {devices/capa.sym} 0 1000 0 0 {name=cw_pb value=9f m=1}
T {7 pins and 20 um} 40 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 1 {name=l97 lab=pb}
C {lab_pin.sym} 0 1030 0 1 {name=l98 lab=vdd}
C {devices/capa.sym} 260 1000 0 0 {name=cw_nb value=10f m=1}
T {8 pins and 20 um} 300 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 970 0 1 {name=l99 lab=nb}
C {lab_pin.sym} 260 1030 0 1 {name=l100 lab=vss}
C {devices/capa.sym} 520 1000 0 0 {name=cw_po value=15f m=1}
T {10 pins and 50 um} 560 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 970 0 1 {name=l101 lab=po}
C {lab_pin.sym} 520 1030 0 1 {name=l102 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p103 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p104 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p105 lab=pd_n}
C {opin.sym} -300 -240 0 0 {name=p106 lab=ib_cp}
C {opin.sym} -300 -220 0 0 {name=p107 lab=ib_vco}
C {opin.sym} -300 -200 0 0 {name=p108 lab=ib_ilfd}
C {opin.sym} -300 -180 0 0 {name=p109 lab=ib_buf}
C {opin.sym} -300 -160 0 0 {name=p110 lab=ib_amp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MV1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mp4, 25 ua into the replica stack} 40 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l104 lab=po}
C {lab_pin.sym} 20 1230 0 1 {name=l105 lab=gn}
C {lab_pin.sym} 20 1200 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MRN l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of mfn at its current density, low vgs for headroom at 1.14 v} 300 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1170 0 1 {name=l107 lab=gn}
C {lab_pin.sym} 240 1200 0 0 {name=l108 lab=gn}
C {lab_pin.sym} 280 1230 0 1 {name=l109 lab=vr0}
C {lab_pin.sym} 280 1200 0 1 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=R3 w=1u l=103.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {26.8 kohm, 0.6 v at typ} 560 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1170 0 1 {name=l111 lab=vr0}
C {lab_pin.sym} 520 1230 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MRP l=0.3u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of mfp, well on its source as in mfp} 820 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1170 0 1 {name=l113 lab=vr0}
C {lab_pin.sym} 760 1200 0 0 {name=l114 lab=gp}
C {lab_pin.sym} 800 1230 0 1 {name=l115 lab=gp}
C {lab_pin.sym} 800 1200 0 1 {name=l116 lab=vr0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MRS l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.9 ua of core current, its rise offsets that of r3} 1080 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1170 0 1 {name=l117 lab=gp}
C {lab_pin.sym} 1020 1200 0 0 {name=l118 lab=nb}
C {lab_pin.sym} 1060 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MFN l=0.5u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, 44 ua at rest, milliamps from 0 v} 1340 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1280 1200 0 0 {name=l122 lab=gn}
C {lab_pin.sym} 1320 1230 0 1 {name=l123 lab=vref}
C {lab_pin.sym} 1320 1200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MFP l=0.3u w=330u ng=66 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower, 22 times mrp; wide and short for the sink from 0.9 v} 40 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 1 {name=l125 lab=vref}
C {lab_pin.sym} -20 1400 0 0 {name=l126 lab=gp}
C {lab_pin.sym} 20 1430 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l128 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds mfn off in power-down} 300 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1370 0 1 {name=l129 lab=gn}
C {lab_pin.sym} 240 1400 0 0 {name=l130 lab=pd}
C {lab_pin.sym} 280 1430 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 280 1400 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1400 0 0 {name=CHP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {1 pf on gp, whose kick weakens the sink; more slows vr0 and the start} 820 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1370 0 1 {name=l135 lab=gp}
C {lab_pin.sym} 780 1430 0 1 {name=l136 lab=vss}
C {opin.sym} -300 -140 0 0 {name=p111 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 1040 1400 0 0 {name=CV1 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf; with cv2 takes the charge of the preset switches at release} 1080 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1370 0 1 {name=l137 lab=vref}
C {lab_pin.sym} 1040 1430 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1400 0 0 {name=CV2 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {same as cv1} 1340 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1370 0 1 {name=l139 lab=vref}
C {lab_pin.sym} 1300 1430 0 1 {name=l140 lab=vss}
