* vco tank coil

.subckt coil_vco p n ct
xcoil p n ct coil l=600p f=6.4g cox=25f rsub=400
.ends coil_vco
