v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=ib_buf}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=pd_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair: switches on 0.6 v diff, 34 ff per input} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=src}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as m1} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=src}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.5u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail: 100 x ib_buf, 5 ma} 560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=src}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ib_buf}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, same finger as the tail} 820 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=ib_buf}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ib_buf}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1 w=10u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load: 120 ohm, pole near 7.6 ghz with 150 ff} 1080 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1040 30 0 1 {name=l18 lab=outn}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R2 w=10u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as r1} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 30 0 1 {name=l20 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down clamp on the mirror} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=ib_buf}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd_n inverter} 300 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 250 0 1 {name=l25 lab=pd}
C {lab_pin.sym} 240 220 0 0 {name=l26 lab=pd_n}
C {lab_pin.sym} 280 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 280 220 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd_n inverter, half the pmos} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 190 0 1 {name=l29 lab=pd}
C {lab_pin.sym} 500 220 0 0 {name=l30 lab=pd_n}
C {lab_pin.sym} 540 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l32 lab=vss}
C {devices/capa.sym} 780 220 0 0 {name=cw_outp value=6f m=1}
T {3 pins, 30 um} 820 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 190 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 780 250 0 1 {name=l34 lab=vss}
C {devices/capa.sym} 1040 220 0 0 {name=cw_outn value=6f m=1}
C {lab_pin.sym} 1040 190 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1040 250 0 1 {name=l36 lab=vss}
C {devices/capa.sym} 1300 220 0 0 {name=cw_src value=4f m=1}
T {3 pins, 10 um} 1340 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 190 0 1 {name=l37 lab=src}
C {lab_pin.sym} 1300 250 0 1 {name=l38 lab=vss}
