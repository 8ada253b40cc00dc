Calibration at 32.768 kHz with WINDOW 0, the slow end of the legal windows
.param fref=32.768k window=0 target=1545 target_next=1545 target_change=1 div_load=20f
.param trim_in=8 trim_in_next=8 trim_in_change=1
.include calibration.spice

VREF REFCLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fref-1n} {1/fref})
VRESET RESET_N 0 pwl(0 0 1u 0 1.001u {vdd})
VCAL CAL 0 pwl(0 0 100u 0 100.001u {vdd})
VDATA DATA_IN 0 0
VPD PD_IN 0 0

.tran 1n 1000u 0 1n

.control
save v(vdd) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_en) v(busy) v(done) v(error)
run
let half = 0.5 * v(vdd)
let code = 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half) + 2 * (v(trim1) gt half) + (v(trim0) gt half)
meas tran done_first when v(done)=0.9 rise=1
let later = done_first + 10u
meas tran code_first find code at=$&later
meas tran error_first find v(error) at=$&later
meas tran cal_en_first find v(cal_en) at=$&later
.endc
.end
