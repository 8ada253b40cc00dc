* Calibration prescaler: carrier clock divided by 8, gated by CAL_EN and not SLEEP

* True single-phase divide-by-2
* OUT toggles on every rising CLK edge, since it returns to the D input. Its last two stages
* precharge while CLK is low, so OUT holds as charge for half a clock.
.subckt halver CLK OUT VSUP VDD VSS

* input stage, OUT inverted while CLK is low
* 1 um series PMOS: the stack settles in a quarter period at 500 MHz, ss, -40 C, 1.6 V
XP1 STACK1 OUT VSUP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 HOLD CLK STACK1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum NMOS
XN3 HOLD OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge stage
* minimum precharge PMOS, twice its width in the series NMOS
XP4 PRE CLK VSUP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN5 PRE HOLD STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN6 STACK2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage
* drives the next stage's clock gates, about 3 fF
XP7 OUT PRE VSUP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN8 OUT CLK STACK3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN9 STACK3 PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends halver

.subckt prescaler CAL_EN SLEEP_B CLK ENABLE_B DIV VDD VSS

* Every PMOS on VDD has L of 0.25 um, because these stay powered while the block is off.

* enable gate, CAL_EN and SLEEP_B
* minimum NMOS stack; 0.84 um PMOS charge both supply switch gates, some 10 fF
XENN1 ENABLE_B CAL_EN ENABLE_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENN2 ENABLE_STACK SLEEP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP1 ENABLE_B CAL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENP2 ENABLE_B SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter, one gate to drive
XENIN ENABLE ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENIP ENABLE ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* supply switch of the dividers
* 4 um at 0.25 um: the divider's peaks sag its supply by under 0.1 V, and it leaks pA when off
XHEAD VDIV ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* dividers
XHALF1 CLK HALF VDIV VDD VSS halver
XHALF2 HALF QUARTER VDIV VDD VSS halver
XHALF3 QUARTER EIGHTH VDIV VDD VSS halver

* output gate, EIGHTH and ENABLE
* DIV sits low whenever the block is off, whatever the unpowered dividers hold.
XOGN1 DIV_B EIGHTH OUT_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOGN2 OUT_STACK ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOGP1 DIV_B EIGHTH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOGP2 DIV_B ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DIV buffer
* 2 and 4 um: 20 fF of input and wire switch in under 0.3 ns at ss, -40 C, 1.6 V
XBUFN DIV DIV_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBUFP DIV DIV_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2
+ ad=0.58 as=1.16 pd=0.58 ps=5.16

.ends prescaler
