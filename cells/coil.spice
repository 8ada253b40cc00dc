* Tank coil, off-core: 47 nH with the series loss that gives Q = 5 at 405 MHz

.subckt coil VDD LX
LCOIL VDD COIL 47n
* 2 pi 405 MHz x 47 nH / 5
RLOSS COIL LX 23.9
.ends coil
