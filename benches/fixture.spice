* Bench fixture around the macro: supply ramp, reference sink, antenna, trim and calibration pins
.include ../cells/liaison.spice
.include ../cells/coil.spice

.param tramp=20n powered=0 iref=10u cal_en=0
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supply
* With powered=1 the supply and trim pins are up from the start, so that the operating point
* is the settled state of whatever the pins hold at time zero.
VSUP VDD 0 dc {vdd} pwl(0 {vdd*powered} {tramp} {vdd})

* reference sink of the chip's bias generator
* A kit NMOS mirror, so the pin has a real compliance in power-down. L of 4 um holds the
* copy within 1% with the pin near 0.36 V at slow_cold.
VBENCH BENCH 0 1.8
IREFIN BENCH SINK {iref}
XSINK0 SINK SINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINK1 IREF SINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* static trim pins, rising with the supply
VT3 T3S 0 dc {vdd*bit3} pwl(0 {vdd*bit3*powered} {tramp} {vdd*bit3})
VT2 T2S 0 dc {vdd*bit2} pwl(0 {vdd*bit2*powered} {tramp} {vdd*bit2})
VT1 T1S 0 dc {vdd*bit1} pwl(0 {vdd*bit1*powered} {tramp} {vdd*bit1})
VT0 T0S 0 dc {vdd*bit0} pwl(0 {vdd*bit0*powered} {tramp} {vdd*bit0})
RT3 T3S TRIM3 1k
RT2 T2S TRIM2 1k
RT1 T1S TRIM1 1k
RT0 T0S TRIM0 1k

* calibration enable, rising with the supply like the trim pins, and DIV's load
* 20 fF stands for the calibration logic's input and its wire.
VCALEN CALS 0 dc {vdd*cal_en} pwl(0 {vdd*cal_en*powered} {tramp} {vdd*cal_en})
RCALEN CALS CAL_EN 1k
CDIV DIV 0 20f

* antenna: resistance rant behind a series reactance xant, set at fant
* One of the two reactive parts is a nominal 1 fH or 1 milliohm when xant holds the other sign,
* which leaves the default a plain 50 ohm. The macro holds no DC path to ANT, so a damped 1 uH
* branch across CANT gives it one. It drains the charge that the supply ramp couples through
* the match within about 10 ns, and CANT is sized together with it to give exactly xant at fant.
.param rant=50 xant=0 fant=405meg
.subckt antenna ANT ANTR
LANT ANT AX {max(xant, 0)/(6.28318530718*fant) + 1f}
CANT AX ANTR {(1/max(-xant, 1m) + 6.28318530718*fant*1u/(40000 + (6.28318530718*fant*1u)*(6.28318530718*fant*1u)))/(6.28318530718*fant)}
LKEEP AX KEEP 1u
RKEEP KEEP ANTR 200
RANT ANTR 0 {rant}
.ends

XANTENNA ANT ANTR antenna

XDUT DATA PD TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN IREF ANT LX DIV VDD 0 liaison

* tank coil, off the macro between the supply and LX
XCOIL VDD LX coil
