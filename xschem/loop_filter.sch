v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vcp}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=21.52u model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.6 kohm, zero at 0.24 mhz} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C10 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {c1 is sixteen of these, 7.5 pf each, under the 8 pf cell limit} 340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=zero}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C11 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=zero}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C12 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 940 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=zero}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C13 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=zero}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C14 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 1540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 lab=zero}
C {lab_pin.sym} 1500 30 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C15 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 230 0 1 {name=l13 lab=zero}
C {lab_pin.sym} 0 290 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=C16 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 230 0 1 {name=l15 lab=zero}
C {lab_pin.sym} 300 290 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=C17 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 640 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 230 0 1 {name=l17 lab=zero}
C {lab_pin.sym} 600 290 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=C18 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 230 0 1 {name=l19 lab=zero}
C {lab_pin.sym} 900 290 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=C19 model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 1240 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 230 0 1 {name=l21 lab=zero}
C {lab_pin.sym} 1200 290 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=C2 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
T {0.2 pf, small beside c3, which already loads vcp through r3} 1540 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 230 0 1 {name=l23 lab=vcp}
C {lab_pin.sym} 1500 290 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R3 w=1u l=3.62u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 kohm, pole with the varactors and c5 near 100 mhz} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 490 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} 0 550 0 1 {name=l26 lab=vctrl}
C {capa.sym} 300 520 0 0 {name=cw_vcp m=1 value=9f}
T {wire, 4 pins and 50 um} 340 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 490 0 1 {name=l27 lab=vcp}
C {lab_pin.sym} 300 550 0 1 {name=l28 lab=vss}
C {capa.sym} 600 520 0 0 {name=cw_zero m=1 value=47f}
T {wire, 17 pins and 300 um} 640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 490 0 1 {name=l29 lab=zero}
C {lab_pin.sym} 600 550 0 1 {name=l30 lab=vss}
C {capa.sym} 900 520 0 0 {name=cw_vctrl m=1 value=5f}
T {wire, 2 pins and 30 um} 940 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 490 0 1 {name=l31 lab=vctrl}
C {lab_pin.sym} 900 550 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=C1A model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 40 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -290 0 1 {name=l100 lab=zero}
C {lab_pin.sym} 0 -230 0 1 {name=l101 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -260 0 0 {name=C1B model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 340 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -290 0 1 {name=l102 lab=zero}
C {lab_pin.sym} 300 -230 0 1 {name=l103 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -260 0 0 {name=C1C model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 640 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -290 0 1 {name=l104 lab=zero}
C {lab_pin.sym} 600 -230 0 1 {name=l105 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -260 0 0 {name=C1D model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 940 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -290 0 1 {name=l106 lab=zero}
C {lab_pin.sym} 900 -230 0 1 {name=l107 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -260 0 0 {name=C1E model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 1240 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -290 0 1 {name=l108 lab=zero}
C {lab_pin.sym} 1200 -230 0 1 {name=l109 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -260 0 0 {name=C1F model=cap_cmim w=70.71u l=70.71u m=1 spiceprefix=X}
T {7.5 pf, a sixteenth of c1} 1540 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -290 0 1 {name=l110 lab=zero}
C {lab_pin.sym} 1500 -230 0 1 {name=l111 lab=vss}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=zero}
