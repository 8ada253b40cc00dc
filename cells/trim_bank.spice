* 4-bit binary-weighted MIM trim bank across C2, from S to VSS

.subckt trim_bank S VPU TRIM3 TRIM2 TRIM1 TRIM0 VSS

* An open switch's plate is held at VPU by its PMOS. A plate left near VSS would
* turn its switch on backwards and forward-bias the drain at each trough of the
* source swing. The PMOS bulk goes to VPU because the block has no supply pin.
* In operation the plate stays within S's swing of that well, about 0.16 V at
* ss, -40 C. During a supply ramp S rises ahead of VPU and carries the open
* plates up to 0.57 V above it at fast_hot (settle bench, plate_over_vpu_v,
* commit 6dd7356), so the pull-ups' drain diodes conduct then. VPU is clamped
* to VDD in that window and its sink takes the charge off afterwards. After a
* PD release the excess is 0.30 V at fast_hot.

* bit 0, 1 unit
* unit cap 14 x 14: 0.40 pF, the LSB step; bottom plate on S
XCAP0A PLATE0 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 24/0.15 in 4 fingers of 6 um: 32 ohm at ss, -40 C, 1.6 V gives the bit a Q of 35,
* and still 24 at ss, 105 C, where it is lowest; plate on the shared inner strips
* junctions as drawn: inner strips 0.33 um wide, end strips 0.31 um
XSWITCH0 PLATE0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.96 as=5.70 pd=25.32 ps=37.90
* smallest device, the same as bit 1, so bit 0 recovers in about half the time
XPULLUP0 PLATE0 TRIM0 VPU VPU sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
* unit caps
XCAP1A PLATE1 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP1B PLATE1 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 2 x the bit 0 switch, 8 fingers of 6 um; junctions as drawn
XSWITCH1 PLATE1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8
+ ad=7.92 as=9.66 pd=50.64 ps=63.22
* 0.42/0.15 restores the 0.8 pF plate from a 0.8 V step in about 90 ns at tt.
* Minimum length gives the most large-signal current for the small-signal
* conductance, and that conductance is what loads S with RF loss.
XPULLUP1 PLATE1 TRIM1 VPU VPU sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
* unit caps
XCAP2A PLATE2 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP2B PLATE2 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP2C PLATE2 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP2D PLATE2 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 4 x the bit 0 switch, 16 fingers of 6 um; junctions as drawn
XSWITCH2 PLATE2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16
+ ad=15.84 as=17.58 pd=101.28 ps=113.86
* 2 x the bit 1 pull-up, for the same recovery time; plate on the 0.33 um
* inner strip, VPU on the two 0.31 um end strips, as drawn
XPULLUP2 PLATE2 TRIM2 VPU VPU sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2
+ ad=0.1386 as=0.2604 pd=1.50 ps=2.92
* Gate bypass 0.35 pF, about 15 x the open switch's plate-to-gate capacitance,
* so that this RF current returns to VSS and not through the TRIM driver's
* resistance. Bits 0 and 1 go without: the loss scales with the square of that
* capacitance.
XBYPASS2 TRIM2 VSS sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* bit 3, 8 units
* unit caps
XCAP3A PLATE3 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP3B PLATE3 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP3C PLATE3 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP3D PLATE3 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP3E PLATE3 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP3F PLATE3 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP3G PLATE3 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP3H PLATE3 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 8 x the bit 0 switch, 32 fingers of 6 um; junctions as drawn
XSWITCH3 PLATE3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32
+ ad=31.68 as=33.42 pd=202.56 ps=215.14
* 4 x the bit 1 pull-up, for the same recovery time; junctions as drawn
XPULLUP3 PLATE3 TRIM3 VPU VPU sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4
+ ad=0.2772 as=0.399 pd=3.00 ps=4.42
* gate bypass 0.7 pF, about 15 x the open switch's plate-to-gate capacitance
XBYPASS3 TRIM3 VSS sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6

.ends trim_bank
