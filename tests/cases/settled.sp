Envelope check on known carriers: the benches' own settled.spice on a behavioural source
.param carrier=401.3e6 amplitude=0.05 tau=1
* Over a window of 100 ns the amplitude changes by exp(50e-9/tau) from one half to the next.
BANT ANT 0 v = {amplitude}*exp(time/{tau})*sin(2*3.14159265359*{carrier}*time + 0.4)
RANT ANT 0 50

.control
save v(ant)
let window_first = 100e-9
let window_last = 200e-9

* settled
alterparam tau = 1
reset
tran 40p 210n 0 40p
let failed = 0
.include ../../benches/settled.spice
echo "settled_failed = $&failed"

* growing by 4% and by 7% between the halves
alterparam tau = 1.2748e-6
reset
tran 40p 210n 0 40p
let failed = 0
.include ../../benches/settled.spice
echo "slow_growth_failed = $&failed"
alterparam tau = 0.73902e-6
reset
tran 40p 210n 0 40p
let failed = 0
.include ../../benches/settled.spice
echo "growing_failed = $&failed"

* decaying by 7%
alterparam tau = -0.73902e-6
reset
tran 40p 210n 0 40p
let failed = 0
.include ../../benches/settled.spice
echo "decaying_failed = $&failed"
.endc
.end
