Liaison trim sweep: carrier at every trim code, data held at one
.lib sky130.lib.spice tt
.param vdd=1.8 code=8
.include fixture.spice

* data at one, powered up
VDATA DATAS 0 pwl(0 0 {tramp} {vdd})
RDATA DATAS DATA 1k
VPD PDS 0 0
RPD PDS PD 1k

* Each code starts again from the supply ramp and is timed over 50 periods from 350 ns,
* as the trim search does, so the two benches agree at the codes they share.
.control
save v(ant) i(vsup)
let code = 0
let f_mhz = 0
let idd_ma = 0
while code <= 15
  alterparam code = $&code
  reset
  * A failed measure must not leave the previous code's figures behind, so each code
  * starts from values that the sweep's reader refuses.
  let rise_first = 0
  let rise_last = 0
  let isup = 0
  let f_mhz = -1
  let idd_ma = -1
  tran 40p 500n 0 40p
  meas tran rise_first when v(ant)=0 rise=1 from=350n
  meas tran rise_last when v(ant)=0 rise=51 from=350n
  meas tran isup avg i(vsup) from=400n to=500n
  let f_mhz = 50/(rise_last - rise_first)/1e6
  let idd_ma = -isup*1e3
  echo "f_mhz_code$&code = $&f_mhz"
  echo "idd_ma_code$&code = $&idd_ma"
  let code = code + 1
end
.endc
.end
