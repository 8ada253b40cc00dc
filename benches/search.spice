* Best trim code with data at one: successive approximation, then the neighbours
* Includer: PD low, DATA low rising at 10 ns, and probe, awake and timing.spice beside it.
* Leaves chosen, f_best_mhz and the carrier of every probed code (probed, in Hz) in the const plot.
.control
save v(ant)
setplot const
let target = 405e6
let probed = vector(16)*0
let best = 0
let weight = 8
let trial = 0
let chosen = 0
let error_chosen = 1e12
let candidate = 0
let f_best_mhz = 0
let probe_code = 0
alterparam powered = 1

* The carrier falls as the code rises, so a bit is kept while the carrier stays above the target.
while weight >= 1
  let trial = best + weight
  let probe_code = trial
.include probe.spice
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
      let probe_code = candidate
.include probe.spice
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
