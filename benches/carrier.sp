Liaison carrier: data held at one, untrimmed code
.lib sky130.lib.spice tt
.param vdd=1.8 code=8
.include fixture.spice

* data rising at 10 ns
VDATA DATAS 0 pwl(0 0 10n 0 10.2n {vdd})
RDATA DATAS DATA 1k
VPD PDS 0 0
RPD PDS PD 1k

.control
set wr_singlescale
set wr_vecnames
alterparam powered = 1
reset
.include awake.spice
save v(ant) i(vsup)
tran 40p 300n 0 40p

* supply current over the last 100 ns
meas tran isup avg i(vsup) from=200n to=300n
let idd_ma = -isup*1e3
print idd_ma

wrdata carrier.txt v(ant)
.endc
.end
