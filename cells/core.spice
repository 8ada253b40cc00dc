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

* estimated wire loads
* These stand in for the routing until the core is drawn and extracted.
CWLX LX VSS 40f
CWANT ANT VSS 100f
CWS S VSS 30f
CWVG VG VSS 15f
CWNB NB VSS 10f
CWKEY KEY VSS 10f
.ends core
