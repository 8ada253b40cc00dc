* Common-gate Colpitts device with its divider and gate bypass

.subckt colpitts LX S VG VSS

* oscillator device
* 350/0.15 in 70 fingers of 5 um: gm + gmb above 20 mS at 1.2 mA at every corner,
* and the critical Gm of about 12 mS reached with margin at slow_cold
XM1 LX VG S VSS sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=70
+ ad=50.75 as=52.2 pd=20.3 ps=30.88

* C1, drain to source, 4 x 1.05 pF
* sets n = C1/(C1+C2) near 0.45 with the bank at mid code; bottom plate on S
XC1A LX S sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1B LX S sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1C LX S sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1D LX S sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75

* C2, source to ground, 2 x 1.65 pF
* fixed part of C2; the trim bank adds 0.2 to 5.3 pF beside it. Sized so that the
* best codes at slow_cold and fast_hot sit about equally far from the ends of the bank.
XC2A S VSS sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
XC2B S VSS sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57

* gate bypass, 4 x 1 pF
* about 10 x (Cgs + Cgd) of M1, so the gate follows under 10% of the source swing
XCGA VG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCGB VG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCGC VG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCGD VG VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends colpitts
