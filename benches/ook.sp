Liaison OOK: 16-bit pattern at 5 Mb/s after a supply ramp, untrimmed code
.lib sky130.lib.spice tt
.param vdd=1.8 code=8 tstart=400n tbit=200n
.include keying.spice
.end
