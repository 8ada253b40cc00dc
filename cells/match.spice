* Series-parallel match of the 50 ohm antenna

.subckt match LX ANT VSS

* series Cc, 0.9 pF
* with Cp, turns 50 ohm into about 3.9 kohm in parallel with 0.88 pF at LX
XCC LX ANT sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

* shunt Cp, 0.4 pF
* 0.5 pF at ANT less the estimated pad and route load
XCP ANT VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends match
