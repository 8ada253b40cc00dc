* Liaison OOK transmitter macro
.include core.spice
.include bias.spice
.include driver.spice
.include trim_gates.spice
.include coil.spice

.subckt liaison DATA PD TRIM3 TRIM2 TRIM1 TRIM0 IREF ANT LX VDD VSS
XCORE LX ANT VG NB VPU KEY GATE3 GATE2 GATE1 GATE0 VSS core
XBIAS IREF SLEEP SLEEP_B VG NB VPU VDD VSS bias
XDRIVER DATA PD KEY SLEEP SLEEP_B VDD VSS driver
XGATES TRIM3 TRIM2 TRIM1 TRIM0 GATE3 GATE2 GATE1 GATE0 VDD VSS trim_gates
XCOIL VDD LX coil

* estimated wire loads between the blocks
CWKEY KEY VSS 20f
CWSLEEP SLEEP VSS 10f
CWSLEEPB SLEEP_B VSS 10f
CWGATE3 GATE3 VSS 20f
CWGATE2 GATE2 VSS 20f
CWGATE1 GATE1 VSS 20f
CWGATE0 GATE0 VSS 20f
.ends liaison
