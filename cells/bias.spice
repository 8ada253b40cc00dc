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
* diode, 5 fingers for 10 uA
XMREF MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5
+ ad=3.48 as=3.48 pd=5.74 ps=5.74
* tail diode feed, 12 fingers for 24 uA
XMNB NB MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12
+ ad=6.96 as=8.12 pd=3.48 ps=12.06
* replica feed, 10 fingers for 20 uA
XMVG VG MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10
+ ad=5.8 as=6.96 pd=2.9 ps=11.48
* pull-up line replica feed, 2 uA
* 12/2 in 2 fingers: L of 2 um halves the change of its current with VDD against a 4/1 finger,
* so that VPU stays put when the supply moves
XMVPU VPU_GATE MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2
+ ad=1.74 as=3.48 pd=0.58 ps=13.16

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
+ ad=11.6 as=12.76 pd=5.8 ps=17.28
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
* VPU is a class-AB pair of followers. The NMOS follower sources and the PMOS follower sinks,
* so charge that the open plates return to the line is taken off in nanoseconds. The level is
* the 2 uA feed in a poly resistor under a low-VT NMOS diode, as VPU_REF, so it does not follow
* VDD. A second branch copies the NMOS follower at 4 uA from a copy of the tail diode and
* hangs the PMOS replica under it, which gives the sink's gate, VPU_LOW. The pair then carries
* about 4 uA. Each device of the stack sits in its own well tied to its source, so that no body
* effect moves the followers away from their replicas.

* level branch
* 10/0.5 in 2 fingers: L of 0.5 um keeps the follower's VGS from moving with its drain at VDD
XNVPR VPU_GATE VPU_GATE VPU_REF VPU_REF sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16
* 430 kohm: 0.86 V at ss, -40 C, and the feed keeps 0.2 V at 1.6 V
XRVPR VPU_REF VSS VSS sky130_fd_pr__res_high_po_0p35 l=430

* sink gate branch
* 20/0.5 in 4 fingers, at the level branch's current density
XNVPC VDD VPU_GATE VPU_COPY VPU_COPY sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=1.16 ps=11.74
* 10/1 in 2 fingers; L of 1 um for matching with the sink follower
XPVPR VPU_LOW VPU_LOW VPU_COPY VPU_COPY sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16
* 0.67/0.5 copy of the 4/0.5 tail diode: 4 uA
XNVPS VPU_LOW NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 nf=1
+ ad=0.1943 as=0.1943 pd=1.95 ps=1.95

* output pair, the sizes of the sink gate branch
XFVPU VDD VPU_GATE VPU VPU sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=1.16 ps=11.74
XSVPU VPU_SINK VPU_LOW VPU VPU sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16

* sink foot
* The foot is open in power-down and in the wake window, while VPU is clamped to VDD. After
* the window the sink brings VPU down onto its level from above, at up to 72 uA set by a copy
* of the tail diode. Faster, the fall coupled VPU_LOW down through the sink's gate and VPU
* went on to 0.02 V at fast_hot.
XFTVPU VPU_SINK WAKE_B VPU_FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 12/0.5 in 3 fingers, three times the tail diode
XLMVPU VPU_FOOT NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3
+ ad=2.32 as=2.32 pd=8.58 ps=8.58

* bypass, 1.8 pF
* The pull-ups draw a few uA at most, which the follower carries, so one unit is enough.
XCVPA VPU VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down clamps
* 1 um wide, as they only hold nodes against leakage; L of 0.25 um on the PMOS for low leakage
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
* VPU is held at VDD in the wake window too. The tail turns on in the window and S falls by up
* to 1 V, which the open plates follow. Held at the line's level they went down to -0.26 V at
* fast_hot after a supply ramp.
XCLVPW VPU WAKE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* the followers' gate goes to VSS
XCLVPG VPU_GATE SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
