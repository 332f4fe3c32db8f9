* ilfd tank coil

.subckt coil_ilfd p n ct
xcoil p n ct coil l=2.4n f=3.2g cox=50f rsub=400
.ends coil_ilfd
