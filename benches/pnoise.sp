Liaison phase noise estimate: impulse sensitivity by charge kicks at LX, noise current density by .noise
.lib sky130.lib.spice tt
.param vdd=1.8 code=8 kick=0
.param tk0=2u tk1=2u tk2=2u tk3=2u tk4=2u tk5=2u tk6=2u tk7=2u
.param tk8=2u tk9=2u tk10=2u tk11=2u tk12=2u tk13=2u tk14=2u tk15=2u
.include fixture.spice

* data at one for the noise analysis, then rising at 10 ns in the transient runs
.param data_dc=1
VDATA DATAS 0 dc {vdd*data_dc} pwl(0 0 10n 0 10.2n {vdd})
RDATA DATAS DATA 1k
VPD PDS 0 0
RPD PDS PD 1k

* noise probe
IPROBE 0 LX dc 0 ac 1

* kicks of 100 fC into LX, 10 ps edges and 30 ps flat at 2.5 mA
* A kick of 100 fC is about 6% of the tank charge, and steps the phase well above the numerical drift.
IKICK0 0 LX pulse(0 {kick} {tk0} 10p 10p 30p 10u)
IKICK1 0 LX pulse(0 {kick} {tk1} 10p 10p 30p 10u)
IKICK2 0 LX pulse(0 {kick} {tk2} 10p 10p 30p 10u)
IKICK3 0 LX pulse(0 {kick} {tk3} 10p 10p 30p 10u)
IKICK4 0 LX pulse(0 {kick} {tk4} 10p 10p 30p 10u)
IKICK5 0 LX pulse(0 {kick} {tk5} 10p 10p 30p 10u)
IKICK6 0 LX pulse(0 {kick} {tk6} 10p 10p 30p 10u)
IKICK7 0 LX pulse(0 {kick} {tk7} 10p 10p 30p 10u)
IKICK8 0 LX pulse(0 {kick} {tk8} 10p 10p 30p 10u)
IKICK9 0 LX pulse(0 {kick} {tk9} 10p 10p 30p 10u)
IKICK10 0 LX pulse(0 {kick} {tk10} 10p 10p 30p 10u)
IKICK11 0 LX pulse(0 {kick} {tk11} 10p 10p 30p 10u)
IKICK12 0 LX pulse(0 {kick} {tk12} 10p 10p 30p 10u)
IKICK13 0 LX pulse(0 {kick} {tk13} 10p 10p 30p 10u)
IKICK14 0 LX pulse(0 {kick} {tk14} 10p 10p 30p 10u)
IKICK15 0 LX pulse(0 {kick} {tk15} 10p 10p 30p 10u)

.control
set wr_singlescale
set wr_vecnames

* noise current at LX, all sources, at the data-on operating point
noise v(lx) IPROBE lin 9 360meg 440meg
setplot noise1
wrdata pnoise_density.txt inoise_spectrum
save v(ant)

* placement run, from the settled bias with data low
* Kick k goes in about 44 ns after the previous one, at k/16 of a period after a rising zero
* crossing, so that the 16 kicks sample the cycle evenly whatever the carrier.
setplot const
let k = 0
let tfrom = 0
let period = 0
let tk = 0
alterparam kick = 0
alterparam data_dc = 0
alterparam powered = 1
reset
.include awake.spice
tran 5p 805n 0 40p
meas tran period_first when v(ant)=0 rise=1 from=80n
meas tran period_last when v(ant)=0 rise=41 from=80n
let period = (period_last - period_first)/40
echo "kick start times" > pnoise_kicks.txt
while k < 16
  let tfrom = 100e-9 + k*44e-9
  meas tran crossing when v(ant)=0 rise=1 from=$&tfrom
  let tk = crossing + k*period/16 - 25e-12
  alterparam tk$&k = $&tk
  echo "$&tk" >> pnoise_kicks.txt
  let k = k + 1
end

* reference run, then the same run with the kicks
* A kick edge that falls on a time step restarts ngspice from a step of a few zs, so the tables
* carry 15 digits to keep their time stamps increasing.
* Both runs keep the same steps until the first kick, so the zero crossings compare exactly.
set numdgt=15
alterparam kick = 0
reset
tran 5p 805n 0 40p
wrdata pnoise_reference.txt v(ant)
alterparam kick = 2.5m
reset
tran 5p 805n 0 40p
wrdata pnoise_kicked.txt v(ant)
.endc
.end
