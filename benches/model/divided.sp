Liaison model: carrier at code 1000b read from DIV, with CAL_EN and the data at one
.include parameters.spice

VSUP VDD 0 pwl(0 0 20n {vdd})
VDATA DATA 0 pwl(0 0 250n 0 250.2n {vdd})
VPD PD 0 0
VCAL CAL_EN 0 pwl(0 0 250n 0 250.2n {vdd})
NMODEL DATA PD VDD AMP 0 VDD 0 0 0 CAL_EN DIV liaison
RLOAD AMP 0 1meg
CDIV DIV 0 20f

* step bound of the calibration bench, so that this reads the same integrator warp
.tran 1n 10u 0 1n

.control
save v(div)
run
meas tran first_edge when v(div)=0.8 rise=20
meas tran last_edge when v(div)=0.8 rise=420
let carrier = 8 * 400 / (last_edge - first_edge)
echo "model_carrier = $&carrier"
.endc
.end
