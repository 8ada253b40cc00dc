Liaison model: transistor run of the keyed carrier, the pattern that the model repeats
.include header.spice
.param code=8
.include pattern.spice
.include fixture.spice

VDATA DATAS 0 pwl(0 0 {key_on} 0 {key_on+0.2n} {vdd} {key_off} {vdd} {key_off+0.2n} 0)
RDATA DATAS DATA 1k
VPD PDS 0 0
RPD PDS PD 1k

.tran 40p {key_stop} 0 40p

.control
set wr_singlescale
set wr_vecnames
save v(ant) v(data)
run
wrdata keyed.txt v(ant) v(data)
.endc
.end
