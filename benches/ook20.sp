Liaison OOK at 20 Mb/s: the 16-bit pattern after a supply ramp, untrimmed code
.lib sky130.lib.spice tt
.param vdd=1.8 code=8 tstart=400n tbit=50n
.include keying.spice
.end
