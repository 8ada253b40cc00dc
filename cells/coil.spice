* Tank coil, off-core: 45.6 nH with the series loss that gives Q = 5 at 405 MHz

.subckt coil VDD LX
* 45.6 nH centres the trim window both with the MIM overlap that the extraction carries and
* without it: the best code stays within 0010b to 1100b at every corner and crossing, so two
* codes remain at each end of the bank
LCOIL VDD COIL 45.6n
* 2 pi 405 MHz x 45.6 nH / 5
RLOSS COIL LX 23.2
.ends coil
