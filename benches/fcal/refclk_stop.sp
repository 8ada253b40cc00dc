Calibration at 8 MHz with WINDOW 6 whose reference stops in the first count window
.param fref=8meg window=6 target=405 target_next=405 target_change=1 div_load=0
.param trim_in=8 trim_in_next=8 trim_in_change=1
.include calibration.spice

* 100 periods, so REFCLK stops at 12.5 us with the count window open
VREF REFCLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fref-1n} {1/fref} 100)
VRESET RESET_N 0 pwl(0 0 0.5u 0 0.501u {vdd})
VCAL CAL 0 pwl(0 0 1u 0 1.001u {vdd})
VDATA DATA_IN 0 0
VPD PD_IN 0 0

* The counter saturates some 2^18 DIV periods later, so the step is 5 ns and DIV is unloaded:
* the model drives it through 1 ohm, and a 20 fF load there only makes the step control chase
* a 20 fs time constant at every edge. Each half period of DIV still holds a step or more, and
* the DIV span below shows that its count follows the law.
.tran 5n 6.5m 0 5n

.control
save v(vdd) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_en) v(data) v(error) v(busy) v(done) v(div)
run
let half = 0.5 * v(vdd)
let code = 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half) + 2 * (v(trim1) gt half) + (v(trim0) gt half)
meas tran cal_en_counting find v(cal_en) at=12u

* 10000 DIV periods with REFCLK stopped
meas tran code_stopped find code at=100u
meas tran div_span trig v(div) val=0.9 rise=1 td=100u targ v(div) val=0.9 rise=10001 td=100u

meas tran error_at when v(error)=0.9 rise=1
meas tran cal_en_end find v(cal_en) at=6.4m
meas tran data_end find v(data) at=6.4m
meas tran error_end find v(error) at=6.4m
.endc
.end
