Liaison model: PRBS-10 pattern keyed on the envelope model
.include parameters.spice
.include pattern.spice

VSUP VDD 0 pwl(0 0 {tramp} {vdd})
VPD PD 0 0
* trim code 1000b with CAL_EN low, so DIV rests
NMODEL DATA PD VDD AMP 0 VDD 0 0 0 0 DIV liaison
RDIV DIV 0 1meg
RLOAD AMP 0 1meg

* Output on a fixed 0.5 ns grid, internal steps of at most 50 ps
.options interp
.tran 0.5n {key_stop} 0 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata prbs.txt v(amp) v(data)
.endc
.end
