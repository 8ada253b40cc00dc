Liaison carrier: data held at one, untrimmed code
.lib sky130.lib.spice tt
.param vdd=1.8 code=8
.include fixture.spice

* data and power-down pins
VDATA DATAS 0 pwl(0 0 {tramp} {vdd})
RDATA DATAS DATA 1k
VPD PDS 0 0
RPD PDS PD 1k

.tran 40p 600n 0 40p

.control
set wr_singlescale
set wr_vecnames
save v(ant) i(vsup)
run

* supply current over the last 100 ns
meas tran isup avg i(vsup) from=500n to=600n
let idd_ma = -isup*1e3
print idd_ma

wrdata carrier.txt v(ant)
.endc
.end
