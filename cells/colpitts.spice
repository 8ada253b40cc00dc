* Common-gate Colpitts device with its divider and gate bypass

.subckt colpitts LX S VG VSS

* oscillator device
* 350/0.15 in 70 fingers of 5 um: gm + gmb above 20 mS at 1.34 mA at every corner,
* and the critical Gm of about 12 mS reached with margin at slow_cold
* Junctions as drawn, with LX on the 35 inner strips and S on the other 34 and both ends
* (0.33 um between gates, 0.31 um at the ends). Perimeters include the gate edges,
* which the model takes off again because it has permod = 1.
XM1 LX VG S VSS sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=70
+ ad=57.75 as=59.2 pd=373.1 ps=383.68

* C1, drain to source, 4 x 1.27 pF
* 5.1 pF, so that the bank across C2 still moves the carrier at its top codes and the
* loop gain at code 1111b keeps up with that at 0000b; bottom plate on S
XC1A LX S sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1B LX S sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1C LX S sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1D LX S sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* C2, source to ground, 2 x 0.98 pF
* fixed part of C2; the trim bank adds 0.3 to 6 pF beside it. Below 2 pF the loop
* gain at code 0000b falls faster than the trim range grows.
XC2A S VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2B S VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bypass, 4 x 1 pF
* about 10 x (Cgs + Cgd) of M1, so the gate follows under 10% of the source swing
XCGA VG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCGB VG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCGC VG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCGD VG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends colpitts
