Liaison prescaler: DIV against the carrier, and the tap's pull and current, codes 0000b and 1111b
.lib sky130.lib.spice tt
.param vdd=1.8 code=0
.include fixture.spice

* data rising at 10 ns
VDATA DATAS 0 pwl(0 0 10n 0 10.2n {vdd})
RDATA DATAS DATA 1k
VPD PDS 0 0
RPD PDS PD 1k

.control
alterparam powered = 1
save v(ant) v(div) v(vdd) i(vsup)
setplot const
let code_now = 0
let supply = 0
while code_now <= 15
  alterparam code = $&code_now
  reset
.include awake.spice

  * CAL_EN high from 210 ns to 375 ns
  * The fixture holds CAL_EN at its parameter, so the pulse is set on its source here. The
  * windows with CAL_EN low lie before and after it, so the carrier's own drift after start-up,
  * about 0.1 MHz over 200 ns, cancels in their mean.
  let supply = awake_vdd
  alter @vcalen[pwl] = [ 0 0 210n 0 210.2n $&supply 375n $&supply 375.2n 0 ]

  * The 80 ps step of the other benches makes the carrier some 1.4 MHz slow, and less so while
  * the dividers' edges shorten the steps, which read as a pull of 0.6 MHz at 474 MHz. At 20 ps
  * the pull agrees with a 10 ps run within 0.002 MHz.
  tran 20p 500n 0 20p
  let failed = 0

  * carrier with CAL_EN low before the pulse, 24 periods
  * A failed measure keeps its last value, so every crossing is checked against its window.
  let rise_first = 0
  let rise_last = 0
  meas tran rise_first when v(ant)=0 rise=1 from=130n
  meas tran rise_last when v(ant)=0 rise=25 from=130n
  if rise_first < 130n | rise_last <= rise_first | rise_last > 210n
    let failed = 1
  end
  let f_before_mhz = 24/(rise_last - rise_first)/1e6
  let isup = 0
  meas tran isup avg i(vsup) from=$&rise_first to=$&rise_last
  let idd_before_ma = -isup*1e3
  let div_before_max = 1
  meas tran div_before_max max v(div) from=$&rise_first to=$&rise_last
  let window_first = rise_first
  let window_last = rise_last
.include settled.spice

  * carrier with CAL_EN high, 40 periods
  let rise_first = 0
  let rise_last = 0
  meas tran rise_first when v(ant)=0 rise=1 from=250n
  meas tran rise_last when v(ant)=0 rise=41 from=250n
  if rise_first < 250n | rise_last <= rise_first | rise_last > 375n
    let failed = 1
  end
  let f_on_mhz = 40/(rise_last - rise_first)/1e6
  let isup = 0
  meas tran isup avg i(vsup) from=$&rise_first to=$&rise_last
  let idd_on_ma = -isup*1e3
  let window_first = rise_first
  let window_last = rise_last
.include settled.spice

  * four DIV periods inside that window, against its carrier cycles
  let div_level = supply/2
  let div_first = 0
  let div_last = 0
  meas tran div_first when v(div)=$&div_level rise=1 from=$&rise_first
  meas tran div_last when v(div)=$&div_level rise=5 from=$&rise_first
  if div_first < rise_first | div_last <= div_first | div_last > rise_last
    let failed = 1
  end
  let cycles = (div_last - div_first)*f_on_mhz*1e6

  * carrier with CAL_EN low after the pulse, 24 periods
  let rise_first = 0
  let rise_last = 0
  meas tran rise_first when v(ant)=0 rise=1 from=415n
  meas tran rise_last when v(ant)=0 rise=25 from=415n
  if rise_first < 415n | rise_last <= rise_first
    let failed = 1
  end
  let f_after_mhz = 24/(rise_last - rise_first)/1e6
  let isup = 0
  meas tran isup avg i(vsup) from=$&rise_first to=$&rise_last
  let idd_after_ma = -isup*1e3
  let div_after_max = 1
  meas tran div_after_max max v(div) from=$&rise_first to=$&rise_last
  let window_first = rise_first
  let window_last = rise_last
.include settled.spice
  if failed > 0
    echo "error: too few carrier or DIV crossings, or a growing envelope, at code $&code_now"
    quit 1
  end

  * figures
  let count_error = abs(floor(cycles + 0.5) - 32)
  let pull_mhz = abs(f_on_mhz - (f_before_mhz + f_after_mhz)/2)
  let tap_ma = idd_on_ma - (idd_before_ma + idd_after_ma)/2
  let div_off_v = div_before_max
  if div_after_max > div_off_v
    let div_off_v = div_after_max
  end
  let code_step = code_now
  print code_step
  print f_before_mhz
  print f_on_mhz
  print f_after_mhz
  print cycles
  print count_error
  print pull_mhz
  print tap_ma
  print div_off_v
  let code_now = code_now + 15
end
.endc
.end
