v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long for matching, moderate inversion} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four times mn1, same 5 um fingers} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=rs}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 kohm, 50 ua out at typ} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=rs}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low overdrive at 25 ua, 5 um fingers} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mp1} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 30 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MO1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice mp2, saturated at 0.24 v} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=ib_cp}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MO2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mo1} 40 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=ib_vco}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MO3 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mo1} 300 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 230 0 1 {name=l27 lab=ib_ilfd}
C {lab_pin.sym} 240 200 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 280 200 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MO4 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mo1} 560 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=ib_buf}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 540 200 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MO5 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as mo1} 820 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 230 0 1 {name=l35 lab=ib_amp}
C {lab_pin.sym} 760 200 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 800 200 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd_n inverter} 1080 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 230 0 1 {name=l39 lab=pd}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=pd_n}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd_n inverter} 1340 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 170 0 1 {name=l43 lab=pd}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=pd_n}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds every pmos off in power-down} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=pd_n}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {empties nb in power-down} 300 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 370 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 240 400 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 280 430 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, below 1 ua} 560 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 430 0 1 {name=l55 lab=su}
C {lab_pin.sym} 500 400 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 540 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 540 400 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outweighs ms1 once nb is up} 820 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 370 0 1 {name=l59 lab=su}
C {lab_pin.sym} 760 400 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 800 430 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up injection pb to nb} 1080 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 370 0 1 {name=l63 lab=pb}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=su}
C {lab_pin.sym} 1060 430 0 1 {name=l65 lab=nb}
C {lab_pin.sym} 1060 400 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds su low in power-down} 1340 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 370 0 1 {name=l67 lab=su}
C {lab_pin.sym} 1280 400 0 0 {name=l68 lab=pd}
C {lab_pin.sym} 1320 430 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l70 lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=cw_pb value=16f m=1}
T {11 pins and 50 um} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l71 lab=pb}
C {lab_pin.sym} 0 630 0 1 {name=l72 lab=vdd}
C {devices/capa.sym} 260 600 0 0 {name=cw_nb value=9f m=1}
T {7 pins and 20 um} 300 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 570 0 1 {name=l73 lab=nb}
C {lab_pin.sym} 260 630 0 1 {name=l74 lab=vss}
C {iopin.sym} -300 -300 0 0 {name=p75 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p76 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p77 lab=pd_n}
C {opin.sym} -300 -240 0 0 {name=p78 lab=ib_cp}
C {opin.sym} -300 -220 0 0 {name=p79 lab=ib_vco}
C {opin.sym} -300 -200 0 0 {name=p80 lab=ib_ilfd}
C {opin.sym} -300 -180 0 0 {name=p81 lab=ib_buf}
C {opin.sym} -300 -160 0 0 {name=p82 lab=ib_amp}
