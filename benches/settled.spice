* Envelope check of a timed window from window_first to window_last
* The peak-to-peak swing of v(ant) in the second half may exceed the first half's by at most 5%,
* so that a carrier is timed only once its envelope has settled. Sets failed to 1 otherwise.
let swing_first_half = 0
let swing_second_half = 0
let window_middle = (window_first + window_last)/2
meas tran swing_first_half pp v(ant) from=$&window_first to=$&window_middle
meas tran swing_second_half pp v(ant) from=$&window_middle to=$&window_last
if swing_first_half <= 0 | swing_second_half > 1.05*swing_first_half
  echo "carrier timing: the envelope grows from $&swing_first_half V to $&swing_second_half V peak to peak"
  let failed = 1
end
