Calibration of the extracted macro at 8 MHz with WINDOW 6, fcal's RTL in Icarus through d_cosim
.include header.spice
.include run.spice
.param code=8 target_next={target} target_change=1 trim_in_next={trim_in} trim_in_change=1
.param div_load=20f
.include fixture_parts.spice

* the macro with fcal on its trim, DATA, PD and CAL_EN pins
XDUT DATA PD TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN IREF ANT LX DIV VDD 0 liaison

* DIV load: a sky130hd input and its wire
CDIV DIV 0 {div_load}

* fcal and its pins
.include controller.spice

VREF REFCLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fref-1n} {1/fref})
VRESET RESET_N 0 pwl(0 0 0.5u 0 0.501u {vdd})
VCAL CAL 0 pwl(0 0 {cal_at} 0 {cal_at+1n} {vdd})
VDATA DATA_IN 0 0
VPD PD_IN 0 0

* 80 ps, as in the settle and OOK benches on the extracted macro
.tran 80p {stop} 0 80p

.control
save v(vdd) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_en) v(busy) v(done) v(error) v(div)
run
let half = 0.5 * v(vdd)
let code = 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half) + 2 * (v(trim1) gt half) + (v(trim0) gt half)
let last = time[length(time) - 1] - 1n
meas tran code_end find code at=$&last
meas tran busy_end find v(busy) at=$&last
meas tran done_end find v(done) at=$&last

* carrier at the start code 1000b, from 400 DIV periods once the prescaler runs
meas tran cal_en_on when v(cal_en)=0.9 rise=1
let counting = cal_en_on + 2u
meas tran div_span trig v(div) val=0.9 rise=1 td=$&counting targ v(div) val=0.9 rise=401 td=$&counting
.endc
.end
