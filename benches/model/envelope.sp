Liaison model: envelope at the antenna for the keyed pattern
.include parameters.spice
.include pattern.spice

VSUP VDD 0 pwl(0 0 {tramp} {vdd})
VDATA DATA 0 pwl(0 0 {key_on} 0 {key_on+0.2n} {vdd} {key_off} {vdd} {key_off+0.2n} 0)
VPD PD 0 0
* trim code 1000b with CAL_EN low, so DIV rests
NMODEL DATA PD VDD AMP 0 VDD 0 0 0 0 DIV liaison
RDIV DIV 0 1meg
RLOAD AMP 0 1meg

.tran 50p {key_stop} 0 50p

.control
set wr_singlescale
set wr_vecnames
run
wrdata envelope.txt v(amp) v(data)
.endc
.end
