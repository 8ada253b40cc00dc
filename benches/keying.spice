* OOK keying run: the 16-bit pattern after a supply ramp, untrimmed code
.include fixture.spice
.include pattern.spice

VPD PDS 0 0
RPD PDS PD 1k

* An 80 ps step puts the carrier some 1.4 MHz low (the trapezoidal rule's phase error grows
* with the square of the step), which moves no envelope edge, level or bit of this run.
.tran 80p {tstart+16*tbit+20n} 0 80p

.control
set wr_singlescale
set wr_vecnames
save v(ant) v(data) v(vdd) i(vsup) v(lx) v(xdut.vg) v(xdut.xcore_s) v(xdut.gate0) v(xdut.gate1) v(xdut.gate2) v(xdut.gate3)
save v(xdut.xcore_xbank_plate0) v(xdut.xcore_xbank_plate1) v(xdut.xcore_xbank_plate2) v(xdut.xcore_xbank_plate3)
run

* device stress on M1
let m1_vds = v(lx) - v(xdut.xcore_s)
let m1_vgd = v(xdut.vg) - v(lx)
let m1_vdg = v(lx) - v(xdut.vg)
meas tran m1_vds_max max m1_vds
meas tran m1_vgd_max max m1_vgd
meas tran m1_vdg_max max m1_vdg
meas tran m1_drain_max max v(lx)

* device stress on the bank switches, plate to gate and plate to VSS
let bit = 0
while bit < 4
  let gate_drain = vecmax(v(xdut.gate$&bit) - v(xdut.xcore_xbank_plate$&bit))
  let drain_source = vecmax(v(xdut.xcore_xbank_plate$&bit))
  echo "bank_vgd_max_bit$&bit = $&gate_drain"
  echo "bank_vds_max_bit$&bit = $&drain_source"
  let bit = bit + 1
end

wrdata keying.txt v(ant) v(data) v(vdd) i(vsup)
.endc
