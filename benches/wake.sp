Liaison wake-up: power-down release at the best code, after a supply ramp and from a settled power-down
.lib sky130.lib.spice tt
.param vdd=1.8 code=8 trelease=300n first_one=100n asleep=0 dataearly=1

.include fixture.spice

* The search runs awake with data rising at 10 ns, then each wake-up run sleeps until trelease.
VPD PDS 0 pwl(0 {vdd*asleep*powered} {tramp} {vdd*asleep} {trelease} {vdd*asleep}
+ {trelease+0.2n} 0)
RPD PDS PD 1k
VDATA DATAS 0 pwl(0 0 10n 0 10.2n {vdd*dataearly} {trelease+first_one} {vdd*dataearly}
+ {trelease+first_one+0.2n} {vdd})
RDATA DATAS DATA 1k

.include search.spice

.control
set wr_singlescale
set wr_vecnames
save v(ant) v(pd) v(data) v(xdut.vg) v(xdut.nb) v(xdut.vpu)
alterparam code = $&chosen
alterparam asleep = 1
alterparam powered = 0

* data at one through the release
alterparam dataearly = 1
reset
tran 40p 1.5u 0 40p
wrdata wake.txt v(ant) v(pd) v(data) v(xdut.vg) v(xdut.nb) v(xdut.vpu)

* data low at the release, first one first_one later
* The open bank plates then settle from VPU while S sits high, so the first one steps them down.
alterparam dataearly = 0
reset
tran 40p 1.1u 0 40p
wrdata wake_late.txt v(ant) v(pd) v(data) v(xdut.vg) v(xdut.nb) v(xdut.vpu)

* settled power-down
* Supply and pins are up at time zero with PD high, so the operating point is the state of a
* macro that has slept for a long time. A failed operating point would silently start the
* transient from another state, so the clamped nodes are checked first.
alterparam powered = 1
alterparam trelease = 50n
reset
op
let sleep_vg_error = abs(v(xdut.vg) - v(vdd))
let sleep_vpu_error = abs(v(xdut.vpu) - v(vdd))
let sleep_nb = abs(v(xdut.nb))
let sleep_key = abs(v(xdut.key))
print sleep_vg_error sleep_vpu_error sleep_nb sleep_key
if sleep_vg_error > 0.01 | sleep_vpu_error > 0.01 | sleep_nb > 0.01 | sleep_key > 0.01
  echo "error: the power-down operating point is not the clamped state"
  quit 1
end
if v(vdd) < 1.5
  echo "error: the supply is not up in the power-down operating point"
  quit 1
end
tran 40p 850n 0 40p
wrdata wake_settled.txt v(ant) v(pd) v(data) v(xdut.vg) v(xdut.nb) v(xdut.vpu)
.endc
.end
