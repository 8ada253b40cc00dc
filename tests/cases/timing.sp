Carrier timing on known carriers: the benches' own timing.spice on a behavioural source
.param carrier=401.3e6 amplitude=0.05 tau=1 tstop=1
* The amplitude changes by exp(12.5/(carrier*tau)) from one half of the 25-period window to
* the next, and the carrier stops at tstop.
BANT ANT 0 v = {amplitude}*exp(time/{tau})*sin(2*3.14159265359*{carrier}*time + 0.4)*(time < {tstop})
RANT ANT 0 50

.control
save v(ant)
let window_start = 100e-9

* settled
alterparam tau = 1
reset
tran 40p 260n 0 40p
.include ../../benches/timing.spice
let settled_frequency = frequency
print settled_frequency
echo "settled_fault = $&timing_fault"

* missing crossings right after a good reading, so a stale value would show
alterparam tstop = 140e-9
reset
tran 40p 260n 0 40p
.include ../../benches/timing.spice
let stopped_frequency = frequency
print stopped_frequency
echo "stopped_fault = $&timing_fault"
alterparam tstop = 1

* growing by 4% and by 7% between the halves
alterparam tau = 0.7942e-6
reset
tran 40p 260n 0 40p
.include ../../benches/timing.spice
echo "slow_growth_fault = $&timing_fault"
alterparam tau = 0.46040e-6
reset
tran 40p 260n 0 40p
.include ../../benches/timing.spice
echo "growing_fault = $&timing_fault"

* decaying by 7%
alterparam tau = -0.46040e-6
reset
tran 40p 260n 0 40p
.include ../../benches/timing.spice
let decaying_frequency = frequency
print decaying_frequency
echo "decaying_fault = $&timing_fault"
.endc
.end
