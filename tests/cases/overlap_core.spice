* The cells of a small bench
* core, extracted by Magic
.subckt core LX ANT S VSS
X0 LX S sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X1 LX VG S VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 S LX sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X3 S VSS sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X4 S S sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X5 LX ANT sky130_fd_pr__cap_mim_m3_1
+ l=10 w=10
Cw0 LX S 100f
Cw1 S LX 50f
Cw2 S VSS 3.0e-14
Cw3 LX VSS 5f
Cw4 ANT LX 9.6f
.ends core

* bias
.subckt bias A VSS
XC A VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
