Liaison model: admittance at LX at every trim code, data at one
.include header.spice
.param code=0
.include fixture.spice

VDATA DATA 0 dc {vdd}
VPD PD 0 0

* 1 A injected into LX, so that v(lx) reads the impedance there
IPROBE 0 LX dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let level = v(vdd)
set supply = $&level

* Plots change with each sweep, so the loop keeps its state in variables.
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let pin3 = $supply * floor($index / 8)
  let pin2 = $supply * (floor($index / 4) - 2 * floor($index / 8))
  let pin1 = $supply * (floor($index / 2) - 2 * floor($index / 4))
  let pin0 = $supply * ($index - 2 * floor($index / 2))
  alter vt3 dc = $&pin3
  alter vt2 dc = $&pin2
  alter vt1 dc = $&pin1
  alter vt0 dc = $&pin0
  ac lin 251 300meg 550meg
  wrdata law_{$index}.txt v(lx)
end
.endc
.end
