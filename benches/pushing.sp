Liaison supply pushing: carrier at the best code before and after a supply step from 1.6 to 1.95 V
.lib sky130.lib.spice tt
.param vdd=1.8 code=8 tramp=20n iref=10u powered=0 asleep=0 trelease=50n
.include ../cells/liaison.spice
.include ../cells/coil.spice

* The search runs at the corner's supply from the awake operating point with a DATA edge. The
* long run sets its own supply, starts from a settled power-down at vlow, and steps to vhigh in
* 1 us from tstep. After a ramp the open plates start at VSS and charge through the pull-ups for
* microseconds, while from a power-down they start near their level.
.param vlow={vdd} vhigh={vdd} tstep=10u
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supply
VSUP VDD 0 dc {vlow} pwl(0 {vlow*powered} {tramp} {vlow} {tstep} {vlow} {tstep+1u} {vhigh})

* reference sink, as in the fixture
VBENCH BENCH 0 1.8
IREFIN BENCH SINK {iref}
XSINK0 SINK SINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINK1 IREF SINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* static trim pins and data, from the supply node
* They sit at the supply through 1 kohm, so they step with it as pins tied high would. DATA
* rises at 10 ns, which the search times its runs from.
ET3 T3S 0 VDD 0 {bit3}
ET2 T2S 0 VDD 0 {bit2}
ET1 T1S 0 VDD 0 {bit1}
ET0 T0S 0 VDD 0 {bit0}
RT3 T3S TRIM3 1k
RT2 T2S TRIM2 1k
RT1 T1S TRIM1 1k
RT0 T0S TRIM0 1k
VEDGE EDGE 0 pwl(0 0 10n 0 10.2n 1)
BDATA DATAS 0 v=v(vdd)*v(edge)
RDATA DATAS DATA 1k
VPD PDS 0 dc {vlow*asleep} pwl(0 {vlow*asleep} {trelease} {vlow*asleep} {trelease+0.2n} 0)
RPD PDS PD 1k

* calibration pins: tap and prescaler off, DIV loaded as in the fixture
RCALEN CAL_EN 0 1k
CDIV DIV 0 20f

* antenna
RANT ANT 0 50

XDUT DATA PD TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN IREF ANT LX DIV VDD 0 liaison

* tank coil, off the macro between the supply and LX
XCOIL VDD LX coil

.include search.spice

.control
save v(ant) v(vdd) v(xdut.vpu)
alterparam code = $&chosen
alterparam vlow = 1.6
alterparam vhigh = 1.95
alterparam tstep = 1u
alterparam powered = 1
alterparam asleep = 1
reset

* A failed operating point would silently start from another state, so the clamp is checked.
op
let sleep_vpu_error = abs(v(xdut.vpu) - v(vdd))
print sleep_vpu_error
if sleep_vpu_error > 0.01 | v(vdd) < 1.55
  echo "error: the power-down operating point is not the clamped state"
  quit 1
end
* The step's frequency error, about 1.4 MHz low at 80 ps, is the same before and after the
* supply step, so it drops out of the pushing.
tran 80p 2.45u 0 80p

* carrier over 50 periods before the step and after it
* A failed measure keeps its old value, so every crossing must lie inside its window.
let failed = 0
let rise_first = 0
let rise_last = 0
meas tran rise_first when v(ant)=0 rise=1 from=800n
meas tran rise_last when v(ant)=0 rise=51 from=800n
if rise_first < 800n | rise_last <= rise_first | rise_last > 1u
  let failed = 1
end
let f_low_mhz = 50/(rise_last - rise_first)/1e6
let window_first = rise_first
let window_last = rise_last
.include settled.spice
let rise_first = 0
let rise_last = 0
meas tran rise_first when v(ant)=0 rise=1 from=2.3u
meas tran rise_last when v(ant)=0 rise=51 from=2.3u
if rise_first < 2.3u | rise_last <= rise_first
  let failed = 1
end
let f_high_mhz = 50/(rise_last - rise_first)/1e6
let window_first = rise_first
let window_last = rise_last
.include settled.spice
meas tran vdd_low avg v(vdd) from=800n to=1u
meas tran vdd_high avg v(vdd) from=2.3u to=2.45u
meas tran vpu_low avg v(xdut.vpu) from=800n to=1u
meas tran vpu_high avg v(xdut.vpu) from=2.3u to=2.45u
if failed > 0
  echo "error: a carrier measure found too few crossings or a growing envelope"
  quit 1
end

* magnitude, so that the row's lone max holds either sign
let mhz_per_v = abs(f_high_mhz - f_low_mhz)/(vdd_high - vdd_low)
let code_step = chosen
print code_step
print f_low_mhz
print f_high_mhz
print vpu_low
print vpu_high
print mhz_per_v
.endc
.end
