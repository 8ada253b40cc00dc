* Calibration testbench: the envelope model with its DIV output, and fcal's RTL in Icarus
.include parameters.spice

* supply and the model
VSUP VDD 0 pwl(0 0 20n {vdd})
NMODEL DATA PD VDD AMP 0 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN DIV liaison
RAMP AMP 0 1meg

* DIV load: a sky130hd input and its wire
CDIV DIV 0 {div_load}

* fcal and its pins
.include controller.spice
