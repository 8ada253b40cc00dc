Calibration at 8 MHz with WINDOW 6: TRIM and DATA pass-through, an abort by PD_IN, two results
.param fref=8meg window=6 target=405 target_next=400 target_change=107u div_load=20f
.param trim_in=5 trim_in_next=10 trim_in_change=1u
.include calibration.spice

VREF REFCLK 0 pulse(0 {vdd} 0 1n 1n {0.5/fref-1n} {1/fref})
VRESET RESET_N 0 pwl(0 0 0.5u 0 0.501u {vdd} 192u {vdd} 192.001u 0 192.5u 0 192.501u {vdd})
VCAL CAL 0 pwl(0 0 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0 90u 0 90.001u {vdd} 90.5u {vdd}
+ 90.501u 0 108u 0 108.001u {vdd} 108.5u {vdd} 108.501u 0)
VDATA DATA_IN 0 pwl(0 0 1.6u 0 1.601u {vdd} 2u {vdd} 2.001u 0 88u 0 88.001u {vdd} 89u {vdd} 89.001u 0)
VPD PD_IN 0 pwl(0 0 104u 0 104.001u {vdd} 106u {vdd} 106.001u 0)

.tran 1n 194u 0 1n

.control
save v(vdd) v(trim3) v(trim2) v(trim1) v(trim0) v(data) v(cal_en) v(busy) v(done) v(error) v(pd_in) v(div)
run
let half = 0.5 * v(vdd)
let code = 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half) + 2 * (v(trim1) gt half) + (v(trim0) gt half)

* pass-through before the first calibration
meas tran code_before find code at=0.9u
meas tran code_follow find code at=1.5u
meas tran data_high find v(data) at=1.8u
meas tran data_low find v(data) at=2.3u

* first calibration
meas tran done_first when v(done)=0.9 rise=1
meas tran code_first find code at=86u
meas tran error_first find v(error) at=86u
meas tran busy_first find v(busy) at=86u
meas tran data_after find v(data) at=88.5u
meas tran data_after_low find v(data) at=89.5u

* abort: CAL_EN high before PD_IN, and low within a few ns of it
meas tran cal_en_counting find v(cal_en) at=103.9u
meas tran abort_delay trig v(pd_in) val=0.9 rise=1 targ v(cal_en) val=0.9 fall=1 td=100u
meas tran code_abort find code at=105u
meas tran busy_abort find v(busy) at=105u

* the calibration after it, then a reset
meas tran done_second when v(done)=0.9 rise=2
meas tran code_second find code at=191u
meas tran error_second find v(error) at=191u
meas tran code_reset find code at=193.5u
.endc
.end
