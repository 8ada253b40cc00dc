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

* First divide-by-2, on the tap's clock
* The halver's circuit with every device but XN3 at twice its width or more. At ss, -40 C, 1.6 V
* the tap's clock is high for three quarters of a carrier period, so HOLD and PRE must settle in
* a low phase of about 0.5 ns, and OUT must cross in the high phase into 12 fF of wiring.
.subckt first_halver CLK OUT VSUP VDD VSS

* input stage
* 2 um series PMOS: HOLD charges in the short low phase
XP1 STACK1 OUT VSUP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 HOLD CLK STACK1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum NMOS, HOLD falls in the long high phase
XN3 HOLD OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge stage
* 2 um PMOS: PRE recharges in the short low phase
XP4 PRE CLK VSUP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.68 um series NMOS: PRE falls early in the high phase, while HOLD is still partly charged
XN5 PRE HOLD STACK2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN6 STACK2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output stage
* 2 and 1.68 um: OUT crosses in the high phase into the next halver and 12 fF of wiring
XP7 OUT PRE VSUP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XN8 OUT CLK STACK3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN9 STACK3 PRE VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends first_halver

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
* 6 um at 0.25 um, for the first halver's larger edge currents: VDIV dips by under 0.17 V at
* ss, -40 C, 1.6 V, and the switch leaks pA when off
XHEAD VDIV ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* dividers
XHALF1 CLK HALF VDIV VDD VSS first_halver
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
