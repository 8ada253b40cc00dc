Liaison wake-up: power-down release at the best code, with data at one and with a later first one
.lib sky130.lib.spice tt
.param vdd=1.8 code=8 trelease=300n tdata=900n asleep=0 dataearly=1

.include fixture.spice

* The search runs awake with data at one, then each wake-up run sleeps until trelease.
VPD PDS 0 pwl(0 0 {tramp} {vdd*asleep} {trelease} {vdd*asleep} {trelease+0.2n} 0)
RPD PDS PD 1k
VDATA DATAS 0 pwl(0 0 {tramp} {vdd*dataearly} {tdata} {vdd*dataearly} {tdata+0.2n} {vdd})
RDATA DATAS DATA 1k

.include search.spice

.control
set wr_singlescale
set wr_vecnames
save v(ant) v(pd) v(data) v(xdut.vg) v(xdut.nb) v(xdut.vpu)
alterparam code = $&chosen
alterparam asleep = 1

* data at one through the release
alterparam dataearly = 1
reset
tran 40p 1.5u 0 40p
wrdata wake.txt v(ant) v(pd) v(data) v(xdut.vg) v(xdut.nb)

* data low at the release, first one at tdata
* The open bank plates then settle from VPU while S sits high, so the first one steps them down.
alterparam dataearly = 0
reset
tran 40p 1.1u 0 40p
wrdata wake_late.txt v(ant) v(pd) v(data) v(xdut.vg) v(xdut.nb)
.endc
.end
