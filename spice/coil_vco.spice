* vco tank coil

.subckt coil_vco p n ct
xcoil p n ct coil l=1n f=6.4g cox=30f rsub=400
.ends coil_vco
