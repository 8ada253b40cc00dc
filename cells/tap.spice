* Calibration tap: LX through a small MIM into two common-source stages, square clock out

.subckt tap LX CLK ENABLE_B VDD VSS

* supply switch of the clock inverter
* L of 0.25 um: an off PMOS at 0.15 um leaks 0.1 uA per um at ff, 105 C
XHEAD VTAP ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* coupling MIM
* 2.6 x 2.6 um, about 15 fF. The metal3 plate carries most of the parasitic to substrate, so
* it goes on LX.
XCTAP TAP_IN LX sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* 2 x 2 um, about 9 fF to VSS
* The input stage's gate capacitance grows when it turns on, by its Miller part, and LX sees
* that change scaled by the square of the divider ratio. The fixed MIM halves it at the cost of
* a third of the swing (0.18 V peak to peak at TAP_IN for 0.4 V at LX, with the drawn wiring).
XCFIX TAP_IN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Each stage is an NMOS under a PMOS current source whose gate is ENABLE_B, so the source is
* also the stage's switch. A CMOS inverter biased at its trip point sits in weak inversion at
* ss, -40 C, 1.6 V, where the two thresholds nearly fill the supply, and stays below unity
* gain at 430 MHz however wide it is drawn. The NMOS stage needs one threshold only.

* bias replica
* A shorted copy of the stages sets TAP_BIAS at the level where their NMOS carries the load's
* current, and a fixed resistor carries it to TAP_IN. Every stage is the same pair, so each
* output rests at that level too and biases the next. The input is biased through the same
* resistor on and off, so LX sees the same load in both states.
XREPN TAP_BIAS TAP_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XREPP TAP_BIAS ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum switch, holds the bias at VSS when off
XBIASOFF TAP_BIAS ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 40 um of high poly, about 37 kohm: large against the 26 kohm of the MIM at 405 MHz
XRBIAS TAP_BIAS TAP_IN VSS sky130_fd_pr__res_high_po_0p35 l=40

* input stage
* 0.84 um NMOS: a gain of 6 to 8 at the carrier over 4 fF of wiring, with a gate small enough
* to keep the pull near 0.05 MHz. The 0.84 by 1 um source gives 10 uA at ss, -40 C, 1.6 V and
* 29 uA at ff, 105 C, 1.95 V.
XINN TAP_OUT TAP_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINP TAP_OUT ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gain stage
* the input stage's sizes, so that it rests at the same level
XGAINN TAP_GAIN TAP_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGAINP TAP_GAIN ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock inverter
* 0.84 and 1.68 um: squares the edges into the first divider's four clock gates
XCKN CLK TAP_GAIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCKP CLK TAP_GAIN VTAP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum switch, holds the clock low when off
XCLKOFF CLK ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tap
