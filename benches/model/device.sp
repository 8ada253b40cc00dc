Liaison model: M1 drain current against its source, with LX held at the supply
.include header.spice
.include cells.spice
.include operating.spice

* core pins at their operating points; the drain current comes from VLX
VLX LX 0 {vdd}
VGATE VG 0 {vg_operating}
VPULL VPU 0 {vpu_operating}
VNB NB 0 {nb_operating}
VKEY KEY 0 {vdd}
RANT ANT 0 50
XCORE LX ANT VG NB VPU KEY 0 0 0 0 0 core

.control
set wr_singlescale
set wr_vecnames

* keep-alive current with the key open
op
set key_high = $&v(lx)
alter vkey dc = 0
op
let keep_alive = -i(vlx)
echo "keep_alive = $&keep_alive"

* the tail's mirror gate moves the source over M1's whole working range
* Both tail gates go to 3 V so that the tail sinks the peak currents of a full swing.
alter vkey dc = 3
dc vnb 0.25 3 1m
let drain = -i(vlx)
wrdata device.txt v(xcore.s) drain v(nb)
.endc
.end
