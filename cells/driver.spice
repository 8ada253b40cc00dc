* Keying and sleep logic: KEY = DATA and not PD, SLEEP and SLEEP_B from PD

.subckt driver DATA PD KEY SLEEP SLEEP_B VDD VSS

* Every PMOS here has L of 0.25 um: at 0.15 um an off PMOS leaks 0.1 uA per um at ff, 105 C,
* which alone would take the power-down share of this block to 0.6 uA.

* PD inverter
* minimum NMOS: loads are the NAND input and the SLEEP buffer only
XPDN PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the NMOS width for the weaker PMOS
XPDP PD_B PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* SLEEP buffer
* 1 um: the bias block's clamp and gate inputs on SLEEP, edges under 0.2 ns at slow_cold
XSLN SLEEP PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS width for the weaker PMOS
XSLP SLEEP PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* SLEEP_B buffer
* same as the SLEEP buffer; the larger switch gates on SLEEP_B slow its rise to 0.6 ns at
* slow_cold, which nothing depends on
XSBN SLEEP_B SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBP SLEEP_B SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* DATA and PD_B NAND
* 1 um series NMOS: the KEY inverter's 6 um of gate falls in about 0.1 ns
XNDD KEY_B DATA NAND_STACK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDP NAND_STACK PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um PMOS: the same gate rises in under 0.2 ns at slow_cold
XNPD KEY_B DATA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPP KEY_B PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* KEY inverter
* 2 um NMOS: the switch gate, some 60 fF, falls in 0.1 ns at slow_cold
XKYN KEY KEY_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um PMOS in two fingers: it rises in 0.25 ns at slow_cold
XKYP KEY KEY_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2
+ ad=0.58 as=1.16 pd=0.58 ps=5.16

.ends driver
