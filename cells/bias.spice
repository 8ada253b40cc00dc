* Oscillator bias: reference mirror, tail current, M1 gate replica and trim pull-up line

.subckt bias IREF SLEEP SLEEP_B VG NB VPU VDD VSS

* reference input gate
* 1/0.5 pair, about 60 mV at 10 uA, well inside the sink's compliance; at 1.6 V the pin sits
* near 0.36 V and only the NMOS conducts
XREFN MIRROR SLEEP_B IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS half of the gate, same size: keeps it conducting when the pin sits high at fast corners
XREFP MIRROR SLEEP IREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS reference mirror
* 2 uA fingers of 4/1: L of 1 um keeps each copy within 3 % down to 0.4 V of drain headroom
* The fingers are drawn as separate units in one interdigitated row, so every finger has its
* own source and drain, 1.16 um2 and 8.58 um each.
* diode, 5 fingers for 10 uA
XMREF MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5
+ ad=5.8 as=5.8 pd=42.9 ps=42.9
* tail diode feed, 12 fingers for 24 uA
XMNB NB MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12
+ ad=13.92 as=13.92 pd=102.96 ps=102.96
* replica feed, 10 fingers for 20 uA
XMVG VG MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10
+ ad=11.6 as=11.6 pd=85.8 ps=85.8
* pull-up line replica feed, 1 finger for 2 uA
XMVPU VPU_GATE MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* M1 replica
* one 5 um finger of M1 at 20 uA, 1.04 times M1's current density at 1.34 mA; the resistor absorbs the offset
XREP VG VG REP_SOURCE VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* Source drop by a poly resistor, so that S does not follow the NMOS threshold over corners.
* Its 19.9 kohm drops 0.39 V, not 0.5 V: M1's mean VGS while oscillating is 0.15 V below the DC VGS.
XRREP REP_SOURCE REP_FOOT VSS sky130_fd_pr__res_high_po_0p35 l=19
* 4/0.5: about 10 mV at 20 uA, and little leakage when open
XSREP REP_FOOT SLEEP_B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* wake boost
* Two copies of the replica branch drive VG through a gate for about 220 ns after PD release
* or a supply ramp. Through the resistor alone VG settles with a 140 ns time constant on its
* 4.6 pF at ss, 105 C; the copies cut it to a third and triple the slew, so VG is within a few
* mV when the gate closes. Their VG is the replica's, so the gate opens and closes on no step.
* 20 fingers of the mirror, twice the replica branch's 20 uA
XMBST BOOST BOOST_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20
+ ad=23.2 as=23.2 pd=171.6 ps=171.6
* two replica units and two replica resistors, at the replica's current density
XREPB1 BOOST BOOST BOOST_SOURCE VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XREPB2 BOOST BOOST BOOST_SOURCE VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XRBST1 BOOST_SOURCE BOOST_FOOT VSS sky130_fd_pr__res_high_po_0p35 l=19
XRBST2 BOOST_SOURCE BOOST_FOOT VSS sky130_fd_pr__res_high_po_0p35 l=19
* twice the replica switch
XSBST BOOST_FOOT SLEEP_B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=4.29 ps=8.58
* gate to VG, 2/0.15: its on-resistance stays small against the copies' 10 kohm
XGBN VG WAKE BOOST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS half, 2/0.25: L of 0.25 um for low leakage into VG once open
XGBP VG WAKE_B BOOST VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror gate of the copy: taken from MIRROR in the window, else held at VDD
* minimum devices: they only move the copy's gate, and leave little charge on MIRROR
XBGN BOOST_GATE WAKE MIRROR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBGP BOOST_GATE WAKE_B MIRROR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBGH BOOST_GATE WAKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wake timer
* one mirror finger, 2 uA, starts charging TIMER only once MIRROR has settled
XMTIM TIMER MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.46 pF: 2 uA reaches the NOR threshold near 0.75 V in about 180 ns
XCTIM TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* minimum clamp, holds TIMER at ground in power-down
XCLTIM TIMER SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* window NOR of TIMER and SLEEP
* L of 1 um on the TIMER inputs keeps the crossing current of the slow ramp to a few uA
XWNT WINDOW TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, a logic input
XWNS WINDOW SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/0.25, twice the NMOS width against the weak PMOS; L of 0.25 um for low leakage
XWPS WINDOW_STACK SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84/1, on the slow TIMER ramp as its NMOS
XWPT WINDOW TIMER WINDOW_STACK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* window buffers
* minimum inverters square up the slow NOR output for the gates above
XWBN WAKE_B WINDOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWBP WAKE_B WINDOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWKN WAKE WAKE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWKP WAKE WAKE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim pull-up line
* VPU is a follower over a PMOS diode, biased by a replica of the same stack, so it sources
* whatever the bank draws and comes up quickly from a supply ramp. The diode sets the level
* and is the ceiling that pulls VPU back down, from VDD after power-down too. At ss, 1.6 V the
* stack wants more than the supply, so the replica's feed runs out of headroom and VPU sits
* lower (0.89 V at -40 C, 0.92 V at 105 C, against 1.08 V at tt).
* replica stack, one mirror finger
* low-VT NMOS at minimum length: less headroom and less gate charge than the standard device
XNVPR VPU_GATE VPU_GATE VPU_REF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 12/0.5 with its well on VDD: VSG of 1.0 to 1.2 V, so that the bank pull-ups conduct well
XDVPR VPU_REF VSS VSS VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=0.58 ps=13.16
* follower and ceiling diode, the same sizes as the replica
XFVPU VDD VPU_GATE VPU VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XDVPU VPU VPU_FOOT VPU_FOOT VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=0.58 ps=13.16
* 1/0.5 foot switch: a few mV at the diode's current, and no path while VPU is clamped to VDD
XSVPU VPU_FOOT SLEEP_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* About 1 uA from the tail's mirror keeps the follower conducting where the replica is short
* of headroom, where the replica alone leaves it a fraction of a uA and VPU settles slowly.
XSKVPU VPU NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass, 2 x 1.8 pF
* It carries the bank's first charge while the follower turns on.
XCVPA VPU VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVPB VPU VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down clamps
* 1 um wide, they only hold nodes against leakage; L of 0.25 um on the PMOS for low leakage
* into the bias lines in operation
XCLMIR MIRROR SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLNB NB SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLVG VG SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* VPU goes to VDD, so that the open plates are held while S sits high in power-down; a plate
* left to float there was stepped down at the release, and the first one from a settled
* power-down rose in up to 82 ns at ff, 105 C, 1.95 V with high capacitance.
XCLVPU VPU SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* the follower's gate goes to VSS, so the follower is off
XCLVPG VPU_GATE SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
