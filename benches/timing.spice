* Carrier timing over 25 periods of v(ant) from window_start, with the growth check
* A failed meas keeps the value its name held, so each name is set first and every crossing
* is checked against the window. timing_fault is 1 for a missing crossing and 2 for an
* envelope that still grows by more than 5% from the first half of the window to the second.
let rise_first = -1
let rise_last = -1
let swing_early = 0
let swing_late = 0
let window_middle = 0
let frequency = 0
let timing_fault = 0
meas tran rise_first when v(ant)=0 rise=1 from=$&window_start
meas tran rise_last when v(ant)=0 rise=26 from=$&window_start
if rise_first < window_start | rise_last <= rise_first
  let timing_fault = 1
  echo "carrier timing: fewer than 26 rising crossings after $&window_start s"
else
  let window_middle = (rise_first + rise_last)/2
  meas tran swing_early pp v(ant) from=$&rise_first to=$&window_middle
  meas tran swing_late pp v(ant) from=$&window_middle to=$&rise_last
  let frequency = 25/(rise_last - rise_first)
  if swing_early <= 0 | swing_late > 1.05*swing_early
    let timing_fault = 2
    echo "carrier timing: the envelope grows from $&swing_early V to $&swing_late V peak to peak"
  end
end
