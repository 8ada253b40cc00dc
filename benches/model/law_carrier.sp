Liaison model: transistor carrier at one trim code, the run that scales the law
.include header.spice
.param code=7
.include pattern.spice
.include fixture.spice

* data as in the keyed run, so that both carriers are read alike
VDATA DATAS 0 pwl(0 0 {key_on} 0 {key_on+0.2n} {vdd})
RDATA DATAS DATA 1k
VPD PDS 0 0
RPD PDS PD 1k

.tran 40p {key_off} 0 40p

.control
set wr_singlescale
set wr_vecnames
save v(ant) v(data)
run
wrdata law_carrier.txt v(ant) v(data)
.endc
.end
