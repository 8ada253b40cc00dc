Liaison power-down: supply current with PD high and DATA toggling, codes 0000b and 1111b, and CAL_EN high
.lib sky130.lib.spice tt
.param vdd=1.8 code=0
.include fixture.spice

* power-down from the supply ramp, data toggling at 5 Mb/s
VPD PDS 0 pwl(0 0 {tramp} {vdd})
RPD PDS PD 1k
VDATA DATAS 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.8n 200n)
RDATA DATAS DATA 1k

.control
save i(vsup) v(lx) v(xdut.vg) v(xdut.xcore_s) v(xdut.gate0) v(xdut.gate1) v(xdut.gate2) v(xdut.gate3)
save v(xdut.xcore_xbank_plate0) v(xdut.xcore_xbank_plate1) v(xdut.xcore_xbank_plate2) v(xdut.xcore_xbank_plate3)
setplot const
let code_now = 0
while code_now <= 15
  alterparam code = $&code_now
  reset
  tran 100p 2u 0 1n

  * current over the last microsecond, after the leakage settles
  meas tran isup avg i(vsup) from=1u to=2u
  let idd_ua = -isup*1e6
  print idd_ua

  let m1_vds = v(lx) - v(xdut.xcore_s)
  let m1_vdg = v(lx) - v(xdut.vg)
  meas tran m1_vds_max max m1_vds
  meas tran m1_vdg_max max m1_vdg
  let bit = 0
  while bit < 4
    let gate_drain = vecmax(v(xdut.gate$&bit) - v(xdut.xcore_xbank_plate$&bit))
    let drain_source = vecmax(v(xdut.xcore_xbank_plate$&bit))
    echo "bank_vgd_max_bit$&bit = $&gate_drain"
    echo "bank_vds_max_bit$&bit = $&drain_source"
    let bit = bit + 1
  end
  let code_now = code_now + 15
end

* CAL_EN held high through the power-down, code 1111b
* SLEEP alone must keep the tap and the prescaler off.
alterparam cal_en = 1
alterparam code = 15
reset
tran 100p 2u 0 1n
let isup = 1
meas tran isup avg i(vsup) from=1u to=2u
let idd_ua = -isup*1e6
print idd_ua
.endc
.end
