v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 140 80 140 {}
L 4 -80 -10 -80 140 {}
L 4 80 -10 80 140 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
T {vdd} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
T {vss} 75 24 0 1 0.2 0.2 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=tankp dir=inout}
T {tankp} 75 44 0 1 0.2 0.2 {}
L 4 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=tankn dir=inout}
T {tankn} 75 64 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vctrl dir=in}
T {vctrl} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=band3 dir=in}
T {band3} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=band2 dir=in}
T {band2} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=band1 dir=in}
T {band1} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=band0 dir=in}
T {band0} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=ib_vco dir=in}
T {ib_vco} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=pd_n dir=in}
T {pd_n} -75 124 0 0 0.2 0.2 {}
T {@symname} -40 144 0 0 0.2 0.2 {}
T {@name} -40 -28 0 0 0.2 0.2 {}
