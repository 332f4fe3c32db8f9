* tank coils as pi models
* series l and r per half, oxide c and substrate r to ground at each end.
* r is set from coil_q at the tank frequency f, so a corner's coil_q reaches
* both tanks. The halves are not coupled; the differential inductance is l.

.subckt coil p n ct l=600p f=6.4g cox=25f rsub=400
rsp p pi {2*3.14159265*f*l/coil_q/2}
lsp pi ct {l/2}
rsn ct ni {2*3.14159265*f*l/coil_q/2}
lsn ni n {l/2}
coxp p subp {cox}
rsubp subp 0 {rsub}
coxn n subn {cox}
rsubn subn 0 {rsub}
.ends coil
