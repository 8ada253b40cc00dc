* 16-bit OOK pattern 0101 1010 0111 0010 from tstart, one bit each tbit, 0.2 ns edges
* Isolated ones (bits 1, 6, 14) and zeros (bits 2, 5) sit beside runs of two and three.
VDATA DATAS 0 pwl(0 0
+ {tstart+1*tbit} 0 {tstart+1*tbit+0.2n} {vdd}
+ {tstart+2*tbit} {vdd} {tstart+2*tbit+0.2n} 0
+ {tstart+3*tbit} 0 {tstart+3*tbit+0.2n} {vdd}
+ {tstart+5*tbit} {vdd} {tstart+5*tbit+0.2n} 0
+ {tstart+6*tbit} 0 {tstart+6*tbit+0.2n} {vdd}
+ {tstart+7*tbit} {vdd} {tstart+7*tbit+0.2n} 0
+ {tstart+9*tbit} 0 {tstart+9*tbit+0.2n} {vdd}
+ {tstart+12*tbit} {vdd} {tstart+12*tbit+0.2n} 0
+ {tstart+14*tbit} 0 {tstart+14*tbit+0.2n} {vdd}
+ {tstart+15*tbit} {vdd} {tstart+15*tbit+0.2n} 0)
RDATA DATAS DATA 1k
