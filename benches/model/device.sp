Liaison model: M1 drain current against its source, with LX held at the supply
.include header.spice
.include opened.spice
.include operating.spice

* The macro is drawn and extracted whole, so its bias lines, the key and the tail's node S
* are brought out as extra ports of a copy of it. The bias stays on beneath the held lines,
* and its currents flow in the sources that hold them, never in LX.
VSUP VDD 0 {vdd}
VLX LX 0 {vdd}
VDATA DATA 0 {vdd}
VPD PD 0 0

* reference sink, as in the fixture
VBENCH BENCH 0 1.8
IREFIN BENCH SINK 10u
XSINK0 SINK SINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINK1 IREF SINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

VGATE VG 0 {vg_operating}
VPULL VPU 0 {vpu_operating}
VNB NB 0 {nb_operating}
VKEY KEY 0 {vdd}
RANT ANT 0 50
CDIV DIV 0 20f

* The tap's and prescaler's switched supplies and stages float while CAL_EN is low, and under
* the HSPICE-compatible mode the sweep then needed gmin stepping at every point. 10 Gohm on each
* node (under 0.2 nA a node) and a stricter pivot choice settle them.
.options rshunt=1e10 pivrel=1e-2
XDUT DATA PD 0 0 0 0 0 IREF ANT LX DIV VDD 0 VG NB VPU KEY S liaison_opened

.control
set wr_singlescale
set wr_vecnames

* keep-alive current with the key open
op
set supply_level = $&v(vdd)
alter vdata dc = 0
alter vkey dc = 0
op
let keep_alive = -i(vlx)
echo "keep_alive = $&keep_alive"

* the tail's mirror gate moves the source over M1's whole working range
* Both tail gates go to 3 V so that the tail sinks the peak currents of a full swing. The
* driver's output stage then conducts backwards into VDD, which LX does not see.
alter vdata dc = $supply_level
alter vkey dc = 3
dc vnb 0.25 3 1m
let drain = -i(vlx)
wrdata device.txt v(s) drain v(nb)
.endc
.end
