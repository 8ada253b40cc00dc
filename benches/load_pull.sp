Liaison load pull: best code, carrier, power into the antenna's resistance and loop gain
.lib sky130.lib.spice tt
.param vdd=1.8 code=8
.include fixture.spice

* data rising at 10 ns; the DC value holds data at one for the AC run only
.param data_dc=0
VDATA DATAS 0 dc {vdd*data_dc} pwl(0 0 10n 0 10.2n {vdd})
RDATA DATAS DATA 1k
VPD PDS 0 0
RPD PDS PD 1k

* current probe into the tank
IPROBE 0 LX dc 0 ac 1

* passive tank alone, with the same antenna
XCOILREF VDD LXREF coil
XMATCHREF LXREF ANTREF 0 match
XANTENNAREF ANTREF ANTRREF antenna
IPROBEREF 0 LXREF dc 0 ac 1

.include search.spice

.control
set wr_singlescale
set wr_vecnames
save v(ant) v(antr) v(lx) v(lxref) i(vsup)
let code_best = chosen
print code_best
print f_best_mhz

* carrier at the best code, as the carrier bench runs it
alterparam code = $&code_best
reset
.include awake.spice
tran 40p 230n 0 40p
let window_start = 130e-9
.include timing.spice
if timing_fault > 0
  echo "error: no settled carrier at the best code"
  quit 1
end
let isup = 0
meas tran isup avg i(vsup) from=$&rise_first to=$&rise_last
let idd_ma = -isup*1e3
print idd_ma
wrdata load_pull.txt v(ant) v(antr)

* loop gain at the best code, at the zero crossing of the total susceptance
alterparam data_dc = 1
reset
ac lin 901 200meg 800meg
let ytotal = 1/v(lx)
let yloss = 1/v(lxref)
let susceptance = imag(ytotal)
let gain = (real(yloss) - real(ytotal))/real(yloss)
meas ac fzero when susceptance=0 cross=1
meas ac loop_gain find gain at=fzero

* the antenna as simulated: its resistance, and its reactance at fant of the fixture
let antenna_ohm = @r.xantenna.rant[resistance]
let reactance_ratio = imag(v(antref)/v(antrref))
meas ac ratio_at_fant find reactance_ratio at=405e6
let antenna_x_ohm = ratio_at_fant*antenna_ohm
print antenna_ohm
print antenna_x_ohm
.endc
.end
