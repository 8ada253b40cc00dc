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
tran 40p 230n 0 40p

* supply current over the 25 whole periods that the carrier timing finds
* The coil's carrier current is a few mA, so a window of any other length leaves up to 0.02 mA
* of it in the mean.
let window_start = 130e-9
.include timing.spice
if timing_fault > 0
  echo "error: no settled carrier from 130 ns"
  quit 1
end
let isup = 0
meas tran isup avg i(vsup) from=$&rise_first to=$&rise_last
let idd_ma = -isup*1e3
print idd_ma

wrdata carrier.txt v(ant)
.endc
.end
