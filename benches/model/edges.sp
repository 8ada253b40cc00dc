Liaison model: core current after PD release and at the data edges, with LX held at the supply
.include header.spice
.param code=8 release=50n fall=700n rise=1000n stop=1300n
.include fixture.spice

* settled power-down at time zero
.param powered=1

* A 0 V source across the coil: it holds LX at the supply, so nothing oscillates, and its
* current is the core's.
VHOLD VDD LX 0

VPD PDS 0 pwl(0 {vdd} {release} {vdd} {release+0.2n} 0)
RPD PDS PD 1k
VDATA DATAS 0 pwl(0 {vdd} {fall} {vdd} {fall+0.2n} 0 {rise} 0 {rise+0.2n} {vdd})
RDATA DATAS DATA 1k

.tran 40p {stop} 0 40p

.control
set wr_singlescale
set wr_vecnames
run
wrdata edges.txt i(vhold) v(pd) v(data) v(xdut.vg) v(xdut.nb)
.endc
.end
