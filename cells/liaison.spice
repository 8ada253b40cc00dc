* Liaison OOK transmitter macro, as drawn: the tank coil meets LX and VDD outside it
.include core.spice
.include bias.spice
.include driver.spice
.include trim_gates.spice
.include tap.spice
.include prescaler.spice

.subckt liaison DATA PD TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN IREF ANT LX DIV VDD VSS
XCORE LX ANT VG NB VPU KEY GATE3 GATE2 GATE1 GATE0 VSS core
XBIAS IREF SLEEP SLEEP_B VG NB VPU VDD VSS bias
XDRIVER DATA PD KEY SLEEP SLEEP_B VDD VSS driver
XGATES TRIM3 TRIM2 TRIM1 TRIM0 GATE3 GATE2 GATE1 GATE0 VDD VSS trim_gates
XTAP LX CAL_CLK CAL_ENABLE_B VDD VSS tap
XPRESCALER CAL_EN SLEEP_B CAL_CLK CAL_ENABLE_B DIV VDD VSS prescaler

.ends liaison
