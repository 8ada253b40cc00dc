* Best trim code with data at one: successive approximation, then the neighbours
* Leaves chosen, f_best_mhz and the carrier of every probed code (probed, in Hz) in the const plot.
* The carrier is timed over 50 periods from 350 ns after the supply ramp.
.control
save v(ant)
setplot const
let target = 405e6
let probed = vector(16)*0
let frequency = 0
let best = 0
let weight = 8
let trial = 0
let chosen = 0
let error_chosen = 1e12
let candidate = 0
let f_best_mhz = 0

* The carrier falls as the code rises, so a bit is kept while the carrier stays above the target.
while weight >= 1
  let trial = best + weight
  alterparam code = $&trial
  reset
  tran 40p 500n 0 40p
  meas tran rise_first when v(ant)=0 rise=1 from=350n
  meas tran rise_last when v(ant)=0 rise=51 from=350n
  let frequency = 50/(rise_last - rise_first)
  let probed[trial] = frequency
  echo "f_probe_code$&trial = $&frequency"
  if frequency > target
    let best = trial
  end
  let weight = floor(weight/2)
end

* neighbours not yet probed
let candidate = best - 1
while candidate <= best + 1
  if candidate >= 0 & candidate <= 15
    if probed[candidate] = 0
      alterparam code = $&candidate
      reset
      tran 40p 500n 0 40p
      meas tran rise_first when v(ant)=0 rise=1 from=350n
      meas tran rise_last when v(ant)=0 rise=51 from=350n
      let frequency = 50/(rise_last - rise_first)
      let probed[candidate] = frequency
      echo "f_neighbour_code$&candidate = $&frequency"
    end
    if abs(probed[candidate] - target) < error_chosen
      let error_chosen = abs(probed[candidate] - target)
      let chosen = candidate
      let f_best_mhz = probed[candidate]/1e6
    end
  end
  let candidate = candidate + 1
end
.endc
