* Tank coil, off-core: 44 nH with the series loss that gives Q = 5 at 405 MHz

.subckt coil VDD LX
* 44 nH, not 47 nH: the extracted core carries about 0.3 pF more than its schematic, and
* 44 nH brings the trim window back around 405 MHz at every corner
LCOIL VDD COIL 44n
* 2 pi 405 MHz x 44 nH / 5
RLOSS COIL LX 22.4
.ends coil
