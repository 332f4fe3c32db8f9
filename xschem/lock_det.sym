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
L 4 -80 110 80 110 {}
L 4 -80 -10 -80 110 {}
L 4 80 -10 80 110 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
T {vdd} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
T {vss} 75 24 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ref dir=in}
T {ref} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=fb dir=in}
T {fb} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=up dir=in}
T {up} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=dn dir=in}
T {dn} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=clk_logic dir=in}
T {clk_logic} -75 84 0 0 0.2 0.2 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=phase_err dir=out}
T {phase_err} 75 44 0 1 0.2 0.2 {}
T {@symname} -40 114 0 0 0.2 0.2 {}
T {@name} -40 -28 0 0 0.2 0.2 {}
