* Trim switch gate drive: a fast rise and a slow fall on each bank switch gate

.subckt trim_gates TRIM3 TRIM2 TRIM1 TRIM0 GATE3 GATE2 GATE1 GATE0 VDD VSS

* Every switch gate rises in a few ns and falls over some 60 ns. A bank switch and its pull-up
* share the gate, so a fast fall opens the switch before the pull-up conducts, and the plate is
* left near VSS under the carrier's swing with the channel charge on it. A slow fall lets the
* pull-up lift the plate while the switch lets go. We size the long pull-downs for about the
* same fall on each bit's own load. A slower fall does not help further: the plate then dips
* to the same -0.08 V or so, set by the bank's switch and pull-up.

* bit 3
* minimum input inverter
XIN3N TRIM3_B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN3P TRIM3_B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 4 um in two fingers: the 192 um switch and the 0.7 pF bypass, about 1.1 pF, rise in 4 ns
XUP3 GATE3 TRIM3_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2
+ ad=0.58 as=1.16 pd=0.58 ps=5.16
* 0.42/1.7: 90% to 10% in about 60 ns at ff, 105 C, 1.95 V
XDN3 GATE3 TRIM3_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
* input inverter as on bit 3
XIN2N TRIM2_B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2P TRIM2_B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half of bit 3 for half the load
XUP2 GATE2 TRIM2_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42/3.4, twice bit 3's length for half its load
XDN2 GATE2 TRIM2_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
* input inverter as on bit 3
XIN1N TRIM1_B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1P TRIM1_B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1 um PMOS and a single long NMOS for some 0.3 pF with the bypass
XUP1 GATE1 TRIM1_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/6: the same fall on the switch gate and its bypass
XDN1 GATE1 TRIM1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Gate bypass 0.18 pF, about 15 times the open switch's plate-to-gate capacitance as on bits 2
* and 3. Behind the slow pull-down an unbypassed gate follows the plate's swing while the switch
* lets go, and the plate then dips further.
XBYPASS1 GATE1 VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* bit 0
* input inverter as on bit 3
XIN0N TRIM0_B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN0P TRIM0_B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same rise as bit 1, and a longer NMOS for half its bypass
XUP0 GATE0 TRIM0_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/10: the same fall on half the load of bit 1
XDN0 GATE0 TRIM0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate bypass 0.09 pF, as on bit 1
XBYPASS0 GATE0 VSS sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7

.ends trim_gates
