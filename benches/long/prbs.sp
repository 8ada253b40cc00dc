Liaison model: PRBS-10 pattern keyed on the envelope model
.include parameters.spice
.include pattern.spice

VSUP VDD 0 pwl(0 0 {tramp} {vdd})
VPD PD 0 0
NMODEL DATA PD VDD AMP 0 liaison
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
