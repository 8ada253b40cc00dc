Liaison start-up: small-signal loop gain of the loaded core at every trim code
.lib sky130.lib.spice tt
.param vdd=1.8 code=0
.include fixture.spice

* data at one, powered up
VDATA DATAS 0 {vdd}
RDATA DATAS DATA 1k
VPD PDS 0 0
RPD PDS PD 1k

* current probe into the tank
IPROBE 0 LX dc 0 ac 1

* passive tank alone: coil, match and antenna
* Its conductance is the loss that the core's negative conductance must beat.
XCOILREF VDD LXREF coil
XMATCHREF LXREF ANTREF 0 match
RANTREF ANTREF 0 50
IPROBEREF 0 LXREF dc 0 ac 1

.control
let lowest = 1e9
let step = 0
while step < 16
  alterparam code = $&step
  reset
  ac lin 901 200meg 800meg

  * loop gain at the zero crossing of the total susceptance
  let ytotal = 1/v(lx)
  let yloss = 1/v(lxref)
  let susceptance = imag(ytotal)
  let gain = (real(yloss) - real(ytotal))/real(yloss)
  meas ac fzero when susceptance=0 cross=1
  meas ac gainzero find gain at=fzero
  echo "loop_gain_code$&step = $&gainzero"
  if gainzero < lowest
    let lowest = gainzero
  end
  let step = step + 1
end

let loop_gain = lowest
print loop_gain
.endc
.end
