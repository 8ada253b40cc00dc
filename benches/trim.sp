Liaison trim: carrier at the best code, found by binary search with data at one
.lib sky130.lib.spice tt
.param vdd=1.8 code=8
.include fixture.spice

* data rising at 10 ns
VDATA DATAS 0 pwl(0 0 10n 0 10.2n {vdd})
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
  let probe_code = 0
.include probe.spice
  let f_code0_mhz = frequency/1e6
end
if probed[15] = 0
  let probe_code = 15
.include probe.spice
  let f_code15_mhz = frequency/1e6
end
print f_code0_mhz
print f_code15_mhz
.endc
.end
