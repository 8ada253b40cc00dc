Trim bank block bench

* signoff supplies the corner's models, temperature and vdd; by hand, the kit's combined
* folder must be on ngspice's source path (make spiceinit).
.lib sky130.lib.spice tt
.include ../cells/trim_bank.spice
.include ../cells/trim_gates.spice

.param vdd=1.8
.param bit3=0 bit2=0 bit1=0 bit0=0
.param step=0

* S bias and drive
* The drive couples through 1 uF, so S keeps its 0.5 V bias and the sense
* source carries only the bank's current.
VBIAS BIAS 0 0.5
RBIAS BIAS DRIVE 10meg
VSTEP STEP 0 DC 0 AC 1 PWL(0 0 100n 0 101n {step})
CCOUPLE STEP DRIVE 1u
VSENSE DRIVE S 0

* pull-up line
VPULLUP PULLUP 0 1.1
RPULLUP PULLUP VPU 1k

* trim inputs
* The DC value sets the code for the AC analysis; the transient starts from
* code 0 and steps to the code at 10 ns.
VTRIM3 DRIVE3 0 DC {bit3*vdd} PWL(0 0 10n 0 10.2n {bit3*vdd})
VTRIM2 DRIVE2 0 DC {bit2*vdd} PWL(0 0 10n 0 10.2n {bit2*vdd})
VTRIM1 DRIVE1 0 DC {bit1*vdd} PWL(0 0 10n 0 10.2n {bit1*vdd})
VTRIM0 DRIVE0 0 DC {bit0*vdd} PWL(0 0 10n 0 10.2n {bit0*vdd})
RTRIM3 DRIVE3 TRIM3 1k
RTRIM2 DRIVE2 TRIM2 1k
RTRIM1 DRIVE1 TRIM1 1k
RTRIM0 DRIVE0 TRIM0 1k

* switch gates through the macro's gate stage
VSUPPLY VDD 0 {vdd}
XGATES TRIM3 TRIM2 TRIM1 TRIM0 GATE3 GATE2 GATE1 GATE0 VDD 0 trim_gates

* VSS return through 1 ohm
* A 0 V source here stopped the transient at its last point with a timestep too small.
RGROUND VSS 0 1

XBANK S VPU GATE3 GATE2 GATE1 GATE0 VSS trim_bank

.control
let omega = 2*pi*405e6
define larger(a, b) (a + b + abs(a - b))/2

* capacitance, Q and static current per code
let code = 0
while code < 16
  let state3 = floor(code/8) % 2
  let state2 = floor(code/4) % 2
  let state1 = floor(code/2) % 2
  let state0 = code % 2
  alterparam bit3 = $&state3
  alterparam bit2 = $&state2
  alterparam bit1 = $&state1
  alterparam bit0 = $&state0
  reset

  ac lin 1 405meg 405meg
  let admittance = i(vsense)/v(s)
  let cap_pf = imag(admittance)/omega*1e12
  let quality = imag(admittance)/real(admittance)
  let rp_kohm = 1e-3/real(admittance)
  echo "c_pf_code$&code = $&cap_pf"
  echo "q_code$&code = $&quality"
  echo "rp_kohm_code$&code = $&rp_kohm"

  tran 0.1n 1.05u 0 0.1n
  meas tran ivpu avg i(vpullup) from=0.8u to=1u
  meas tran ivss avg v(vss) from=0.8u to=1u
  let ivpu_na = -ivpu*1e9
  let ivss_na = ivss*1e9
  echo "ivpu_na_code$&code = $&ivpu_na"
  echo "ivss_na_code$&code = $&ivss_na"

  * largest voltage across any device terminal pair
  let peak = 0
  let k = 0
  while k < 4
    let plate = v(xbank.plate$&k)
    let gate = v(gate$&k)
    let pair = larger(abs(plate - gate), abs(plate - v(vpu)))
    let pair = larger(pair, abs(gate - v(vpu)))
    let pair = larger(pair, larger(abs(plate), abs(gate)))
    let peak = larger(peak, vecmax(pair))
    let k = k + 1
  end
  echo "vmax_code$&code = $&peak"

  let code = code + 1
end

* plate recovery after a -0.8 V step of S, all bits off
* Recovery runs from the end of the step until the plate is back within 10% of
* the step of its level before it.
alterparam bit3 = 0
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
alterparam step = -0.8
reset
tran 0.1n 3u
let k = 0
while k < 4
  meas tran before find v(xbank.plate$&k) at=99n
  meas tran lowest min v(xbank.plate$&k) from=100n to=3u
  let target = before - 0.08
  meas tran crossing when v(xbank.plate$&k)=$&target rise=1 from=101n
  let recovery_ns = (crossing - 101e-9)*1e9
  echo "lowest_v_plate$&k = $&lowest"
  echo "recovery_ns_plate$&k = $&recovery_ns"
  let k = k + 1
end
.endc

.end
