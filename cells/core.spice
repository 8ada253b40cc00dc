* Drawn core: oscillator, keyed tail, trim bank and antenna match
.include colpitts.spice
.include tail.spice
.include trim_bank.spice
.include match.spice

.subckt core LX ANT VG NB VPU KEY TRIM3 TRIM2 TRIM1 TRIM0 VSS
XOSC LX S VG VSS colpitts
XTAIL S NB KEY VSS tail
XBANK S VPU TRIM3 TRIM2 TRIM1 TRIM0 VSS trim_bank
XMATCH LX ANT VSS match
.ends core
