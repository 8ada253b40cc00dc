* One code of the search, timed from a DATA edge after a checked operating point
* A carrier that has not settled by 160 ns gets one longer run before the search gives up.
alterparam code = $&probe_code
reset
.include awake.spice
tran 40p 160n 0 40p
let window_start = 70e-9
.include timing.spice
if timing_fault > 0
  echo "carrier timing: code $&probe_code again, from 600 ns"
  tran 40p 800n 0 40p
  let window_start = 600e-9
.include timing.spice
end
if timing_fault > 0
  echo "error: no settled carrier at code $&probe_code"
  quit 1
end
