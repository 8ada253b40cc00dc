* Calibration tap: LX through a small MIM into a self-biased inverter, square clock out

.subckt tap LX CLK ENABLE_B VDD VSS

* supply switch
* L of 0.25 um: an off PMOS at 0.15 um leaks 0.1 uA per um at ff, 105 C
XHEAD VTAP ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* coupling MIM
* 2.6 x 2.6 um, about 15 fF. The metal3 plate carries most of the parasitic to substrate, so
* it goes on LX.
XCTAP TAP_IN LX sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* 1.85 x 1.85 um, about 8 fF to VSS
* The inverter's input capacitance grows when it switches, by its Miller part, and LX sees that
* change scaled by the square of the divider ratio. A fixed 8 fF halves it at the cost of a
* third of the swing (0.46 V peak to peak at TAP_IN for 0.79 V at LX).
XCFIX TAP_IN VSS sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* bias replica
* A shorted copy of the input inverter sets TAP_BIAS at its trip point, and a fixed resistor
* carries it to TAP_IN. The input is biased through the same resistor on and off, so LX sees
* the same load in both states, where a feedback resistor would shrink by the inverter's gain
* when on.
XREPN TAP_BIAS TAP_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREPP TAP_BIAS TAP_BIAS VTAP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum switch, holds the bias at VSS when off
XBIASOFF TAP_BIAS ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 40 um of high poly, about 37 kohm: large against the 26 kohm of the MIM at 405 MHz
XRBIAS TAP_BIAS TAP_IN VSS sky130_fd_pr__res_high_po_0p35 l=40

* input inverter
* minimum widths keep the gate capacitance, and with it the change at LX, small
XINN TAP_OUT TAP_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINP TAP_OUT TAP_IN VTAP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gain inverter
* same sizes and trip point as the input inverter, which biases it: the divider counts with
* half the smallest LX swing from 340 to 500 MHz at ss, -40 C, 1.6 V
XGAINN TAP_GAIN TAP_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGAINP TAP_GAIN TAP_OUT VTAP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock inverter
* twice the input inverter: squares the edges into the first divider's four clock gates
XCKN CLK TAP_GAIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCKP CLK TAP_GAIN VTAP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum switch, holds the clock low when off
XCLKOFF CLK ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tap
