* coil: pi model of the tank inductor, 0.6 nH differential, Q = 10 at 8 GHz (a model, not a drawn cell:
* the kit has no inductor model). Series L and R between the ends, oxide C and substrate R at each end.
.subckt coil P N VSS
* two halves of 0.3 nH: 0.6 nH differential, symmetric about the virtual ground
Lp P m1 0.3n
* series R = 2 pi 8 GHz 0.6 nH / 10 = 3.016 ohm: Q = 10 at 8 GHz
Rs m1 m2 3.016
Ln m2 N 0.3n
* oxide capacitance of the spiral to the substrate, 20 fF at each end
Coxp P sp 20f
Coxn N sn 20f
* substrate resistance under each end, 500 ohm: adds about 6 % to the tank loss at 8 GHz
Rsubp sp VSS 500
Rsubn sn VSS 500
.ends coil
