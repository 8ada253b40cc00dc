Liaison trim: carrier at the best code, found by binary search with data at one
.lib sky130.lib.spice tt
.param vdd=1.8 code=8
.include fixture.spice

* data at one, powered up
VDATA DATAS 0 pwl(0 0 {tramp} {vdd})
RDATA DATAS DATA 1k
VPD PDS 0 0
RPD PDS PD 1k

.include search.spice

.control
let code_best = chosen
print code_best
print f_best_mhz

* codes to spare beyond the best one, toward the nearer end of the bank
let code_margin = code_best
if 15 - code_best < code_margin
  let code_margin = 15 - code_best
end
print code_margin

* end codes, unless the search probed them
setplot const
let f_code0_mhz = probed[0]/1e6
let f_code15_mhz = probed[15]/1e6
if probed[0] = 0
  alterparam code = 0
  reset
  tran 40p 500n 0 40p
  meas tran rise_first when v(ant)=0 rise=1 from=350n
  meas tran rise_last when v(ant)=0 rise=51 from=350n
  let f_code0_mhz = 50/(rise_last - rise_first)/1e6
end
if probed[15] = 0
  alterparam code = 15
  reset
  tran 40p 500n 0 40p
  meas tran rise_first when v(ant)=0 rise=1 from=350n
  meas tran rise_last when v(ant)=0 rise=51 from=350n
  let f_code15_mhz = 50/(rise_last - rise_first)/1e6
end
print f_code0_mhz
print f_code15_mhz
.endc
.end
