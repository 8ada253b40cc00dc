Liaison settling: carrier drift after a supply ramp or a PD release, then a trim change with the carrier on
.lib sky130.lib.spice tt
.param vdd=1.8 tramp=20n iref=10u ttrim=3u powered=0
.include ../cells/liaison.spice
.include ../cells/coil.spice

* The fixture's trim pins are static, so this bench has its own copy of it with stepped pins.
* With powered=1 the supply and pins are up from time zero with PD high, and PD is released at
* tramp, so that both starts share one time base.

* supply
VSUP VDD 0 dc {vdd} pwl(0 {vdd*powered} {tramp} {vdd})

* reference sink, as in the fixture
VBENCH BENCH 0 1.8
IREFIN BENCH SINK {iref}
XSINK0 SINK SINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINK1 IREF SINK 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim pins: 1000b from the ramp, 0111b from ttrim, every bit flipping
VT3 T3S 0 dc {vdd} pwl(0 {vdd*powered} {tramp} {vdd} {ttrim} {vdd} {ttrim+0.2n} 0)
VT2 T2S 0 dc 0 pwl(0 0 {ttrim} 0 {ttrim+0.2n} {vdd})
VT1 T1S 0 dc 0 pwl(0 0 {ttrim} 0 {ttrim+0.2n} {vdd})
VT0 T0S 0 dc 0 pwl(0 0 {ttrim} 0 {ttrim+0.2n} {vdd})
RT3 T3S TRIM3 1k
RT2 T2S TRIM2 1k
RT1 T1S TRIM1 1k
RT0 T0S TRIM0 1k

* data at one with the supply, and PD released at tramp when powered
VDATA DATAS 0 dc {vdd} pwl(0 {vdd*powered} {tramp} {vdd})
RDATA DATAS DATA 1k
VPD PDS 0 dc {vdd*powered} pwl(0 {vdd*powered} {tramp} {vdd*powered} {tramp+0.2n} 0)
RPD PDS PD 1k

* calibration pins: tap and prescaler off, DIV loaded as in the fixture
RCALEN CAL_EN 0 1k
CDIV DIV 0 20f

* antenna
RANT ANT 0 50

XDUT DATA PD TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN IREF ANT LX DIV VDD 0 liaison

* tank coil, off the macro between the supply and LX
XCOIL VDD LX coil

.control
save v(ant) v(xdut.vpu) v(xdut.xcore_xbank_plate0) v(xdut.xcore_xbank_plate1)
save v(xdut.xcore_xbank_plate2) v(xdut.xcore_xbank_plate3)

let trim_time = 3u
let end_time = 4.4u
let final_start = end_time - 160n
let failed = 0
let start_kind = 0
let results = vector(14)*0

* start 0 from a supply ramp, start 1 from a settled power-down
while start_kind < 2
  if start_kind = 1
    alterparam powered = 1
    reset
    op
    let sleep_vpu_error = abs(v(xdut.vpu) - v(vdd))
    let sleep_vg_error = abs(v(xdut.vg) - v(vdd))
    print sleep_vpu_error sleep_vg_error
    if sleep_vpu_error > 0.01 | sleep_vg_error > 0.01 | v(vdd) < 1.5
      echo "error: the power-down operating point is not the clamped state"
      quit 1
    end
  end
  * Every figure here compares the carrier with itself later in the same run, so the 80 ps
  * step's frequency error, about 1.4 MHz low and the same throughout, drops out.
  tran 80p 4.4u 0 80p

  * carrier at 400 ns and near 3 us, code 1000b, over 50 periods
  * A measure that fails keeps its last value, so every crossing must lie after its start.
  let rise_first = 0
  let rise_last = 0
  meas tran rise_first when v(ant)=0 rise=1 from=400n
  meas tran rise_last when v(ant)=0 rise=51 from=400n
  if rise_first < 400n | rise_last <= rise_first
    let failed = 1
  end
  let f_early_mhz = 50/(rise_last - rise_first)/1e6
  let window_first = rise_first
  let window_last = rise_last
.include settled.spice
  let rise_first = 0
  let rise_last = 0
  meas tran rise_first when v(ant)=0 rise=1 from=2.85u
  meas tran rise_last when v(ant)=0 rise=51 from=2.85u
  if rise_first < 2.85u | rise_last <= rise_first | rise_last > trim_time
    let failed = 1
  end
  let f_late_mhz = 50/(rise_last - rise_first)/1e6
  let window_first = rise_first
  let window_last = rise_last
.include settled.spice
  let drift_mhz = abs(f_late_mhz - f_early_mhz)

  * lowest open plate: bits 0 to 2 up to the trim change, bit 3 from it
  let window = time lt trim_time
  let plate_min_v = vecmin(v(xdut.xcore_xbank_plate3) + 10*window)
  let bit = 0
  while bit < 3
    let lowest = vecmin(v(xdut.xcore_xbank_plate$&bit) + 10*(1 - window))
    if lowest < plate_min_v
      let plate_min_v = lowest
    end
    let bit = bit + 1
  end
  let plate_min_step_v = vecmin(v(xdut.xcore_xbank_plate3) + 10*window)
  let plate_min_trim_v = vecmin(v(xdut.xcore_xbank_plate3) + 10*(time lt (trim_time + 1u)))

  * highest plate over VPU, the pull-ups' well, up to the trim change
  let plate_over_vpu_v = vecmax((v(xdut.xcore_xbank_plate0) - v(xdut.vpu))*window)
  let bit = 1
  while bit < 3
    let highest = vecmax((v(xdut.xcore_xbank_plate$&bit) - v(xdut.vpu))*window)
    if highest > plate_over_vpu_v
      let plate_over_vpu_v = highest
    end
    let bit = bit + 1
  end
  meas tran vpu_400n find v(xdut.vpu) at=400n

  * carrier after the trim change
  * The final value is taken over the last 50 periods. Windows of 20 periods step by 25 ns, and
  * the carrier has settled at the end of the last window more than 0.1 MHz off that value.
  let rise_first = 0
  let rise_last = 0
  meas tran rise_first when v(ant)=0 rise=1 from=$&final_start
  meas tran rise_last when v(ant)=0 rise=51 from=$&final_start
  if rise_first < final_start | rise_last <= rise_first
    let failed = 1
  end
  let f_final_mhz = 50/(rise_last - rise_first)/1e6
  let window_first = rise_first
  let window_last = rise_last
.include settled.spice
  let trim_settle_ns = 0
  let start = trim_time
  while start < final_start
    let rise_first = 0
    let rise_last = 0
    meas tran rise_first when v(ant)=0 rise=1 from=$&start
    meas tran rise_last when v(ant)=0 rise=21 from=$&start
    if rise_first < start | rise_last <= rise_first
      let failed = 1
    end
    let f_window = 20/(rise_last - rise_first)/1e6
    if abs(f_window - f_final_mhz) > 0.1
      let trim_settle_ns = (rise_last - trim_time)*1e9
    end
    let start = start + 25n
  end

  if failed > 0
    echo "error: a carrier measure found too few crossings or a growing envelope"
    quit 1
  end
  let offset = 7*start_kind
  let results[offset] = drift_mhz
  let results[offset + 1] = plate_min_v
  let results[offset + 2] = trim_settle_ns
  let results[offset + 3] = plate_min_trim_v
  let results[offset + 4] = vpu_400n
  let results[offset + 5] = plate_over_vpu_v
  let results[offset + 6] = plate_min_step_v
  let start_kind = start_kind + 1
end

* supply ramp
let drift_mhz = results[0]
let plate_min_v = results[1]
let trim_settle_ns = results[2]
let plate_min_trim_v = results[3]
let vpu_400n = results[4]
let plate_over_vpu_v = results[5]
print drift_mhz
print plate_min_v
print trim_settle_ns
print plate_min_trim_v
print vpu_400n
print plate_over_vpu_v
let plate_min_step_v = results[6]
print plate_min_step_v

* settled power-down
let release_drift_mhz = results[7]
let release_plate_min_v = results[8]
let release_trim_settle_ns = results[9]
let release_plate_min_trim_v = results[10]
let release_vpu_400n = results[11]
let release_plate_over_vpu_v = results[12]
print release_drift_mhz
print release_plate_min_v
print release_trim_settle_ns
print release_plate_min_trim_v
print release_vpu_400n
print release_plate_over_vpu_v
let release_plate_min_step_v = results[13]
print release_plate_min_step_v
.endc
.end
