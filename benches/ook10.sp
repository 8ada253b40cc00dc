Liaison OOK at 10 Mb/s: the 16-bit pattern after a supply ramp, untrimmed code
.lib sky130.lib.spice tt
.param vdd=1.8 code=8 tstart=400n tbit=100n
.include fixture.spice
.include pattern.spice

VPD PDS 0 0
RPD PDS PD 1k

.tran 40p {tstart+16*tbit+20n} 0 40p

.control
set wr_singlescale
set wr_vecnames
save v(ant) v(data) v(lx) v(xdut.vg) v(xdut.xcore.s)
run

* device stress on M1
let m1_vds = v(lx) - v(xdut.xcore.s)
let m1_vgd = v(xdut.vg) - v(lx)
let m1_vdg = v(lx) - v(xdut.vg)
meas tran m1_vds_max max m1_vds
meas tran m1_vgd_max max m1_vgd
meas tran m1_vdg_max max m1_vdg

wrdata ook10.txt v(ant) v(data)
.endc
.end
