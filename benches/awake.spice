* Operating point check: powered, awake, data low
* A failed operating point silently becomes a transient one, so the bias nodes are checked
* against the clamps of power-down before any timed run starts from it.
op
let awake_vdd = v(vdd)
let awake_key = abs(v(xdut.key))
let awake_vg_room = v(vdd) - v(xdut.vg)
let awake_vpu_room = v(vdd) - v(xdut.vpu)
let awake_nb = v(xdut.nb)
if awake_vdd < 1.5 | awake_key > 0.01 | awake_vg_room < 0.2 | awake_vpu_room < 0.2 | awake_nb < 0.3
  echo "error: the operating point is not the awake state with data low"
  print awake_vdd awake_key awake_vg_room awake_vpu_room awake_nb
  quit 1
end
