* Keyed tail: 1:56 mirror with a series switch on its output

.subckt tail S NB KEY VSS

* mirror input
* 4/0.5 diode at 24 uA; L of 0.5 um keeps the 1:56 copy within a few percent over VDS
XMT0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror output
* 56 fingers of the input's 4 um: 1.34 mA, with a saturation voltage near 0.15 V.
* The extra 0.14 mA keeps the loop gain of the widened trim bank's top codes.
* Drawn as separate 4/0.5 units, all in one orientation, so no diffusion is shared.
XMT1 T NB VSS VSS sky130_fd_pr__nfet_01v8 w=224 l=0.5 nf=56
+ ad=64.96 as=64.96 pd=480.48 ps=480.48

* keep-alive
* One input unit, 24 uA straight to S, so that S idles near its working level while the
* data is at zero and after a wake-up. Without it S stays near VDD - VT from power-down, and
* the first one spends its kick slewing S by 0.9 V through C2 and the bank.
XMK S NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* data switch
* 30/0.15 drops under 90 mV at 1.34 mA with 1.6 V on its gate at slow_cold
* S on the three inner strips and T on the four others, as drawn
XMS S KEY T VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
+ ad=4.95 as=6.4 pd=31.98 ps=42.56

.ends tail
