* Keyed tail: 1:50 mirror with a series switch on its output

.subckt tail S NB KEY VSS

* mirror input
* 4/0.5 diode at 24 uA; L of 0.5 um keeps the 1:50 copy within a few percent over VDS
XMT0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror output
* 50 fingers of the input's 4 um: 1.2 mA, with a saturation voltage near 0.15 V
XMT1 T NB VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50
+ ad=29 as=30.16 pd=14.5 ps=23.08

* keep-alive
* One input unit, 24 uA straight to S, so that S idles near its working level while the
* data is at zero and after a wake-up. Without it S stays near VDD - VT from power-down, and
* the first one spends its kick slewing S by 0.9 V through C2 and the bank.
XMK S NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* data switch
* 30/0.15 drops under 80 mV at 1.2 mA with 1.6 V on its gate at slow_cold
XMS S KEY T VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=1.74 ps=12.32

.ends tail
