Liaison model: operating point and small-signal admittance at LX, data at one and at zero
.include header.spice
.param code=8
.include fixture.spice

VDATA DATA 0 dc {vdd}
VPD PD 0 0

* 1 A injected into LX, so that v(lx) reads the impedance there
IPROBE 0 LX dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* bias points, then the tail's mirror gate at a supply 50 mV higher
op
let vg_operating = v(xdut.vg)
let vpu_operating = v(xdut.vpu)
let nb_operating = v(xdut.nb)
let source_operating = v(xdut.xcore_s)
let supply_current = -i(vsup)
echo "vg_operating = $&vg_operating"
echo "vpu_operating = $&vpu_operating"
echo "nb_operating = $&nb_operating"
echo "source_operating = $&source_operating"
echo "supply_current = $&supply_current"
let supply_high = v(vdd) + 0.05
set supply_nominal = $&v(vdd)
alter vsup dc = $&supply_high
op
let nb_high = v(xdut.nb)
echo "nb_high = $&nb_high"
alter vsup dc = $supply_nominal

ac lin 1001 300meg 550meg
wrdata admittance.txt v(lx) v(xdut.xcore_s) v(ant)

* the same with the data at zero, where only the keep-alive current flows
alter vdata dc = 0
ac lin 1001 300meg 550meg
wrdata admittance_off.txt v(lx) v(xdut.xcore_s) v(ant)
.endc
.end
