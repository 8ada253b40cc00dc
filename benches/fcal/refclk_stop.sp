Calibration at 8 MHz with WINDOW 6 whose reference stops in the first count window
.param fref=8meg window=6 target=405 target_next=405 target_change=1
.param trim_in=8 trim_in_next=8 trim_in_change=1
.include calibration.spice

* 100 periods, so REFCLK stops at 12.5 us with the count window open
VREF REFCLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fref-1n} {1/fref} 100)
VRESET RESET_N 0 pwl(0 0 0.5u 0 0.501u {vdd})
VCAL CAL 0 pwl(0 0 1u 0 1.001u {vdd})
VDATA DATA_IN 0 0
VPD PD_IN 0 0

* Only the counter's saturation matters here, about 2^18 DIV periods later, so the step is
* coarser: the pair still takes more than three steps per half period of DIV.
.tran 3n 6.5m 0 3n

.control
save v(vdd) v(cal_en) v(data) v(error) v(busy) v(done)
run
meas tran cal_en_counting find v(cal_en) at=12u
meas tran error_at when v(error)=0.9 rise=1
meas tran cal_en_end find v(cal_en) at=6.4m
meas tran data_end find v(data) at=6.4m
meas tran error_end find v(error) at=6.4m
.endc
.end
