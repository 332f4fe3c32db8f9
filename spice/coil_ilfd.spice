* ilfd tank coil, four times the vco coil so that both tanks carry equal capacitance

.subckt coil_ilfd p n ct
xcoil p n ct coil l=4n f=3.2g cox=60f rsub=400
.ends coil_ilfd
