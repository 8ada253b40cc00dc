Liaison bias and driver block bench

* kit models
* signoff supplies the corner's models, temperature and vdd; by hand, the kit's combined
* folder must be on ngspice's source path (make spiceinit).
.lib sky130.lib.spice tt
.param vdd=1.8

.include ../cells/driver.spice
.include ../cells/bias.spice
.include ../cells/colpitts.spice
.include ../cells/tail.spice
.include ../cells/match.spice
.include ../cells/coil.spice

* supplies
* The reference sink runs from its own supply so that the VDD current is the macro's alone.
VDD VDD 0 PWL(0 0 50n {vdd})
VREF_SUPPLY REF_SUPPLY 0 PWL(0 0 50n {vdd})

* 10 uA reference sink
* L of 4 um, as a bias generator's output would have
IREF_BENCH REF_SUPPLY SINK_GATE 10u
XSINKREF SINK_GATE SINK_GATE 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINK IREF SINK_GATE 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* PD and DATA through 1 kohm
* PD releases at 1 us and returns at 3 us with DATA high; DATA is one from 1.6 to 2.4 us
* and again from 2.9 us.
VPD PD_SOURCE 0 PWL(0 0 50n {vdd} 1000n {vdd} 1000.2n 0 3000n 0 3000.2n {vdd})
RPD PD_SOURCE PD 1k
VDATA DATA_SOURCE 0 PWL(0 0 1600n 0 1600.2n {vdd} 2400n {vdd} 2400.2n 0 2900n 0 2900.2n {vdd})
RDATA DATA_SOURCE DATA 1k

* blocks under test
XDRV DATA PD KEY SLEEP SLEEP_B VDD 0 driver
XBIAS IREF SLEEP SLEEP_B VG NB VPU VDD 0 bias

* oscillator load
XCOIL VDD LX coil
XOSC LX S VG 0 colpitts
XTAIL S NB KEY 0 tail
XMATCH LX ANT 0 match
RANT ANT 0 50

.control
save v(VDD) v(VG) v(S) v(NB) v(VPU) v(PD) v(DATA) v(KEY) i(VDD)
tran 0.1n 3100n 0 20p
let idd = -i(VDD)
meas tran vdd_level avg v(VDD) from=2200n to=2400n
let half = vdd_level / 2

* power-down current, settled in the last 200 ns of power-down
meas tran idd_pd avg idd from=800n to=1000n

* steady values with data at one
meas tran vg_mean avg v(VG) from=2200n to=2400n
meas tran s_mean avg v(S) from=2200n to=2400n
meas tran nb_mean avg v(NB) from=2200n to=2400n
meas tran vpu_mean avg v(VPU) from=2200n to=2400n
meas tran idd_data1 avg idd from=2200n to=2400n
meas tran idd_data0 avg idd from=2700n to=2900n

* settling after PD release
* Bands are 10 mV on VG and VPU, and 2 mV on NB, about 3 % of the tail current.
meas tran vg_end avg v(VG) from=1550n to=1600n
meas tran nb_end avg v(NB) from=1550n to=1600n
meas tran vpu_end avg v(VPU) from=1550n to=1600n
let window = (time gt 1000.1n) * (time lt 1600n)
let vg_out = window * (abs(v(VG) - vg_end) gt 0.01)
let nb_out = window * (abs(v(NB) - nb_end) gt 0.002)
let vpu_out = window * (abs(v(VPU) - vpu_end) gt 0.01)
let settle_vg = vecmax(vg_out * time) - 1000.1n
let settle_nb = vecmax(nb_out * time) - 1000.1n
let settle_vpu = vecmax(vpu_out * time) - 1000.1n
meas tran vpu_min_release min v(VPU) from=1000n to=1600n
meas tran vpu_max_release max v(VPU) from=1100n to=1600n

* DATA to KEY, and PD to KEY
meas tran delay_rise trig v(DATA) val=$&half rise=1 targ v(KEY) val=$&half rise=1
meas tran delay_fall trig v(DATA) val=$&half fall=1 targ v(KEY) val=$&half fall=1
meas tran delay_pd trig v(PD) val=$&half rise=1 td=2950n targ v(KEY) val=$&half fall=1 td=2950n

print vg_mean
print s_mean
print nb_mean
print vpu_mean
print idd_data1
print idd_data0
print idd_pd
print settle_vg
print settle_nb
print settle_vpu
print vpu_min_release
print vpu_max_release
print delay_rise
print delay_fall
print delay_pd
.endc

.end
