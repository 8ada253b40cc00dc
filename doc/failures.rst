Design failures
===============

Each entry is a failure met while building Liaison, with its cause and the fix that is now in the
design or its benches.

Loop gain that ignored the trim code
   The first ``startup`` runs gave the same loop gain at all 16 codes. The bank under test used
   ngspice's ideal switch element, which the AC analysis did not switch. The bank uses kit NMOS
   switches, and the loop gain now falls from 1.6 at code 0000b to 1.4 at 1111b at tt.

Search state lost between runs
   The code search in the ``trim`` bench failed after its first probe. Vectors made by ``let``
   live in the current plot, and each ``tran`` opens a new one. The search keeps its state in the
   ``const`` plot, which every run can read and update.

Frequency window too short at the high codes
   At code 1111b the carrier is near 390 MHz, and 41 periods did not fit in the 100 ns window, so
   the measure failed. The carrier is now timed over 50 periods from 350 ns, in a 500 ns run.

Noise analysis with nothing saved
   ``noise`` after ``save v(ant)`` stored no spectrum, because the save list also applies to the
   noise analysis. The ``pnoise`` bench runs ``noise`` before it narrows the save list.

Charge kicks that sampled three phases
   With kicks 30.15 ns apart the 409 MHz carrier moved a third of a cycle per kick, so the 16
   kicks fell in three clusters and the rms sensitivity was uncertain by about 1 dB. The spacing
   is now 12 1/16 periods of the untrimmed carrier at tt.

Trim bank loaded by its own gate drive
   RF current through the plate-to-gate capacitance of an open switch flowed in the TRIM pin's
   source resistance, and loaded S with 60 kohm. Bits 2 and 3 have MIM bypass capacitors on their
   gates of about 15 times that capacitance, which raise the load to 177 kohm.

Slow pull-ups at slow_cold
   With 0.42/0.42 pull-ups the open plates took about 450 ns to recover from a 0.8 V step at
   slow_cold. The pull-ups are now minimum length, which gives the most large-signal current for
   the small-signal loss that they put on S.

VG slow to settle through the replica
   The replica's resistor and the 4.6 pF on VG made a 110 ns time constant, so VG needed about
   400 ns after PD release to come within 10 mV. A copy of the replica branch now drives VG in
   parallel for about 220 ns after release, timed by a mirror finger charging a small MIM
   capacitor.

Wake boost that disturbed VG
   The first boost switched the copy at its PMOS drain, and the drain's jump coupled into the
   mirror gate and dipped VG by 35 mV. The copy now joins VG through a transmission gate, and its
   own mirror gate is switched instead. A boost of twice the strength undershot VG by 80 mV before
   the mirror settled, so the boost stays at one replica's strength.

PMOS leakage in power-down
   Minimum-length PMOS leak about 0.1 uA per um at ff and 105 C, and the driver alone drew
   0.64 uA in power-down. Every PMOS of the driver and of the bias block's switches and clamps now
   has L of at least 0.25 um, and the driver draws 0.2 nA.

Slow trim pull-up line
   A first VPU branch of an NMOS diode and a resistor took over 2 us to charge its 3.6 pF after
   release. VPU is now a PMOS diode at 2 uA, clamped to VDD in power-down, so it only has to fall.

Measure names that hid nodes
   In the bias bench, ``meas tran vg avg v(VG)`` made a vector ``vg`` that later measures of
   ``v(VG)`` read, and they failed. Measure results are named unlike any node.

Trim range off centre
   With C2 at 2.6 pF the best codes were 0011b at slow_cold, 1000b at tt and 1111b at fast_hot,
   where the carrier was 411 MHz with no code left. C2 is now 3.3 pF, which gives 0001b, 0110b and
   1111b at 406.5, 405.6 and 407.2 MHz, with code 0000b at 412 MHz at slow_cold and 1111b at
   407.2 MHz at fast_hot.

Kicks too close to settle
   Kicks 16.6 ns apart left the phase still moving in the window after each kick, because the
   amplitude disturbance settles with a time constant near 5.5 ns and turns into phase as it does.
   Any spacing near 30 or 40 ns made the kick phases bunch at some carrier in the band. Each kick
   is now placed from a first run's zero crossings, about 44 ns after the last and k/16 of a period
   into the cycle, and its phase is read from 30 ns after it.

Slow first one after a wake-up with data low
   At fast_hot, with the best code 1111b, the first one after a wake-up with DATA low took
   52 ns to reach 90%. S had stayed near VDD - VT since power-down, because M1 charges it while
   VG sits at VDD and nothing discharges it afterwards. The first one then slewed S by 0.9 V
   through C2 and the 5.3 pF of the bank with M1 off, which cancelled most of the kick, and the
   carrier grew from about 10 mV. A keep-alive unit of the tail mirror now sinks 24 uA from S at
   all times, so S idles near 0.6 V and the same rise takes 36 ns.

Trim block bench stopped at its last point
   Under the sign-off settings the trim bank's block bench ended each transient with a timestep
   too small on the 0 V source that returned VSS to ground. The return is now a 1 ohm resistor,
   and the VSS current is read from its voltage.

Noise table that missed the carrier
   The first ``pnoise`` deck took the noise density at 400 to 410 MHz only. After C2 grew, the
   untrimmed carrier at tt was 399.4 MHz, and the estimate stopped with the carrier outside the
   table. The density is now taken from 360 to 440 MHz, which holds the untrimmed carrier at
   every corner.

Kick windows that overran the next kick
   Placing each kick at its phase after a zero crossing can bring two kicks within 38 ns of each
   other, so with 40 ns between placements one window ended after the next kick. Placements are
   now 44 ns apart, and the post refuses any window that reaches the next kick.

Trim bank too narrow for the crossings
   With 0.35 pF units and 3.3 pF of fixed C2 the best code was 1111b at fast_hot and at three
   crossings, and 0000b sat only 5 MHz above 405 MHz at ss, 105 C, 1.6 V. Bigger units alone
   moved the top codes too little, because with C2 well above C1 a step of C2 hardly moves the
   series capacitance. C1 went up to 5.1 pF, the units to 0.40 pF and the fixed C2 down to
   1.96 pF. A fixed C2 of 1.48 pF widened the range further but cut the loop gain at 0000b to
   1.08 at ff, 105 C, 1.95 V, high cap.

Loop gain lost to the wider bank
   The first widened bank (0.55 pF units, C1 4.2 pF, the tail already at 1.34 mA) cut the loop
   gain at code 1111b to 1.09 at ff, 105 C, 1.95 V, high cap. With C1 at 5.1 pF and 0.40 pF
   units the worst code and crossing came back to 1.21.

Extracted core 4% low
   The first extraction put code 0000b at 442 MHz against 460 MHz on the schematic at tt, and
   the best code at slow_cold and at ss, 105 C fell to 0001b. The drawn core carries about
   0.3 pF from LX to S in C1's plate edges and M1's fingers, and some 20 fF from S to each unit's
   plate. The coil went from 47 to 44 nH, which moves every code up by 3.4%, and the best codes
   came back to 0011b at those corners.

Bias settle read the end of the window
   At ff, -40 C, 1.95 V ``bias_settle_ns`` was 1199 ns, the end of the run. VG had settled, but
   its 42 mV of carrier ripple never fitted the 2% band. Bias nodes are now judged on their mean
   over one carrier period.

Core script lost the tail's unit count
   The first core script sourced the block scripts inside a procedure, so ``output_units`` of
   the tail script became a local variable and the tail was drawn with none. The block scripts
   are now sourced at the top level.

Bank probes missing in the extracted core
   The ``ook`` and ``powerdown`` benches probed ``xdut.xcore.xbank.plate0``, which exists only
   in the schematic. The extraction is flat and names the net ``xbank_plate0``, so both benches
   gave no value. They now probe the extracted names, which means that they no longer run on
   the core's schematic.

Trim block bench stopped at its last point at 1.95 V
   At ff with 1.95 V the trim bank's block bench stopped every transient at its final time with
   a timestep too small on a TRIM source, for the codes with bit 0 set. Neither a longer run nor
   a PWL source in place of the pulse helped. A step bound of 0.1 ns in place of 0.05 ns did,
   and the bench's figures are all taken well before the end.

Envelope model 1.7 dB low with the small-signal tank
   The first model took C1, C2, the tank loss and the match from the AC response with the data
   at one and held them fixed. At tt it settled to 0.32 V at LX against 0.42 V on the
   transistors (-18.0 against -16.4 dBm). The data-one response carries M1's own capacitance and
   loss at its full small-signal Gm, but while oscillating M1 works at about half of that Gm.
   The model now scales M1's part of the admittance with its large-signal Gm, takes the passive
   tank from the data-zero response, and reads the loss and the match at the frequency where
   the susceptance is zero at that Gm. It is 0.37 to 0.62 dB low at the three signed corners
   (``signoff sim signoff/liaison.toml model``, one run at each corner).

Bias wake-up of 0.4 ns at fast_hot
   The model bench read the bias wake-up time constant as 0.37 ns at fast_hot, against 71 ns at
   tt. The PD edge couples a spike of 0.84 mA into the core current, which passed 63 % of the
   data-on current at once. The time constant now runs to the last crossing of that level
   (65 ns at fast_hot).

Envelope model slow to start
   With the loss and the frequency of the steady state, the model took 24.5 ns from the data
   edge to 90 % at tt, against 13.6 ns on the transistors. The carrier starts near the
   small-signal resonance (426 MHz at tt), where the core's negative conductance is higher than
   at the steady 388 MHz, so the model grew too slowly. The model now moves its frequency and
   loss from the start values at the small-signal Gm to the steady ones as Gm falls. It rises in
   19.1 ns at tt and 18.8 ns at slow_cold (29.4 ns on the transistors there), in the same runs
   of the model bench.

Trim pull-up line on a 2 uA feed
   After a supply ramp VPU took about 3 us to rise on its one mirror finger, and the open plates
   went down to -0.30 V while the carrier drifted by 0.9 MHz. An NMOS follower now drives VPU
   from a replica stack. Our first follower, 8/0.5, reached only 0.5 V by 60 ns, and the tail's
   first step took the plates to -0.20 V, so it is now minimum length with less gate charge.

Follower too low at ss, -40 C
   A standard-threshold follower held VPU at 0.80 V at ss, -40 C, 1.6 V, where the replica stack
   runs short of headroom. The follower is a low-threshold device, which holds 0.89 V there.

Follower nearly off
   With the replica short of headroom the follower carried a fraction of a microampere, and VPU
   crept up by 25 mV over a microsecond. A 1 uA sink from NB keeps it conducting.

Carrier drift from VG at ss, 105 C
   Once VPU settled, the carrier at ss, 105 C, 1.6 V still moved by 0.16 MHz between 400 ns and
   3 us after a supply ramp, because VG was still 80 mV from its final value. A wake window
   twice as long moved the 400 ns carrier by 4.3 MHz, and one 1.5 times as long with a doubled
   boost by 1.6 MHz, because the boost was still on at 400 ns. A doubled boost in the original
   window brought the drift to 0.08 MHz.

Tank centred on the overlapped extraction only
   With the 44 nH coil the best codes at ff, -40 C, at ff, 105 C, 1.6 V and at fast_hot rose to
   1110b once the MIM overlap was taken off the extraction, with one code to spare. The coil is
   now 45.6 nH with Q of 5, which leaves two codes to spare at both ends with and without the
   overlap.

Antenna offset through a series capacitor
   The first reactive antenna had a 1 Mohm resistor across its series capacitor as ANT's only DC
   path. The supply ramp left 0.13 V on ANT through the match, decaying over 12 us, and the
   search's zero crossings failed. A damped 1 uH and 200 ohm branch across the capacitor now
   clears it within about 10 ns, and the capacitor is sized with it to give the reactance at
   405 MHz.

Settle window too short
   The settle bench's final carrier window of 130 ns held fewer than 50 periods at 377 MHz, so
   its measure failed. The window is now 160 ns.

Open plates left to float in power-down
   With VPU clamped to VSS in power-down, the pull-ups were off and the open plates floated
   while S sat near VDD - VT. A release from a settled power-down stepped them down, and the
   first one 100 ns later rose in 81.5 ns at ff, 105 C, 1.95 V with high capacitance and 65 ns
   at ss, 105 C, 1.6 V. With the single wake boost of the first follower it was still 54.9 ns.
   VPU is clamped to VDD again in power-down, with a foot switch under its diode, and the
   follower's gate to VSS. The first one then rose in 30.4 and 39.8 ns there.

Phase-noise windows too short at the lower carrier
   With the 45.6 nH coil the carrier at code 1000b and slow_cold fell to 368 MHz, and an 8 ns
   window after a kick held two rising crossings where the measure needs three, so the estimate
   was not made. The window is now 10 ns, which still ends before the next kick 44 ns later and
   gives the same -114.7 dBc/Hz at tt.

Pull-up line out of headroom at ss, -40 C
   VPU was a low-VT follower over a PMOS diode, biased by a replica of that stack. At ss, -40 C,
   1.6 V the stack needed more than the supply, so its diode carried nothing, VPU followed VDD,
   and after a PD release it fell from VDD for microseconds on the follower's 1 uA sink. The
   carrier moved by 1.37 MHz/V of supply at tt. VPU now copies a 2 uA mirror current in a
   440 kohm poly resistor through the follower, which a second such resistor loads.

Follower and feed at minimum length
   In the first cut of the resistor-set line the follower was 20/0.15 and its feed a 4/1
   finger. The pushing bench read 0.77 MHz/V at tt, with VPU at 0.706 V at 1.6 V and 0.762 V at
   1.95 V, because the short follower's VGS moved with its drain at VDD and the feed's current
   with its own drain. The follower and its replica are now 10/0.5 and the feed 12/2.

Wake pull-down below the line's level
   A 20 kohm load on VPU in the wake window brought it down from its clamp, but held it below
   its level during the window, and the open plates it carried down then recharged through the
   pull-ups. The pushing bench read 0.69 MHz/V at tt. In the window the replica's current now
   rises by the same factor as the follower's load, so VPU comes down to its own level.

Pull-ups off at ss, -40 C
   With the follower's well on VSS, VPU was 0.76 V at ss, -40 C, 1.6 V, under the pull-ups'
   threshold of about 0.85 V. The open plates then sat where the source swing left them: bit 3's
   plate still went down to -0.107 V more than 1 us after the trim change (settle), and the
   pushing bench read 2.03 MHz/V (slow_cold). The follower and its replica now sit in their own
   wells tied to their sources, which raises VPU by 0.1 V with the same headroom for the feed.

Plate below ground at a trim change with the carrier on
   The change from 1000b to 0111b at fast_hot took bit 3's plate to -0.319 V. The TRIM pins
   drove the bank switches directly, so a gate fell in about a nanosecond and the switch opened
   before the pull-up on the same gate conducted. The plate was left near VSS under the
   carrier's swing with the channel charge on it. Each switch gate is now driven by a stage in
   ``cells/trim_gates.spice`` that rises in 4 ns and falls from 90% to 10% in 52 to 60 ns at
   fast_hot, and the plate stays above -0.077 V there (``signoff sim signoff/liaison.toml
   settle --corner fast_hot --samples 0 -j 1`` on commit e04e6e1). In shortened private copies
   of the settle deck at fast_hot, bit 3's fall made twice as slow or twice as fast gave the
   same dip within 2 mV, because the plate then follows the bank's own switch and pull-up
   through the release. That floor holds at the slow corners too: -0.075 V at slow_cold and
   -0.074 V at ss, 105 C, 1.6 V (the same command with ``--corner slow_cold``, which also runs
   the ``temp=105`` rows), where the fast edge had given -0.030 and -0.040 V.

Unbypassed switch gates behind the slow pull-down
   With the slow stage alone, bits 0 and 1 dipped to -0.091 V and -0.094 V on the change from
   0111b to 1000b at fast_hot, against -0.077 V on bit 2, in a shortened private copy of the
   settle deck. Their gates have no bypass in the bank, and behind a pull-down of some 100 kohm
   they followed the plate's swing while the switch let go. MIM bypasses of 0.09 and 0.18 pF on
   their gates in the stage bring them to -0.076 V and -0.078 V (a private copy of the settle
   deck with the reverse change, fast_hot, commit e04e6e1).

Sink follower on before its replica
   The first class-AB line took the PMOS follower's foot from SLEEP_B. At a release from a
   settled power-down the sink's gate was still near VSS while the replica came up, and VPU fell
   from VDD to 0.05 V at fast_hot (bias_block, private copy of the deck). With the followers'
   gate clamped to VDD in power-down and 1 pF on the sink's gate, VPU still fell to 0.16 V,
   because its fall coupled the sink's gate below ground through the gate-source capacitance.
   The sink's foot now opens only after the wake window, while VPU stays clamped to VDD, and a
   copy of the tail diode limits its current to 72 uA on the way down.

Open plates at the tail's turn-on after a supply ramp
   With VPU at its level from the ramp on, the open plates sat near 0.5 V when the tail turned
   on some 80 ns into the ramp, and S fell by 0.77 V under them. Bits 0 to 2 went down to
   -0.26 V at fast_hot (``signoff sim signoff/liaison.toml settle --corner fast_hot --samples 0
   -j 1``, working tree ahead of commit 0a80f6d). VPU is now held at VDD through the wake
   window as well as in power-down, and the lowest plate is -0.086 V there on commit 6dd7356.

Weak sink at the quiescent point
   In a cut where the PMOS replica hung from VPU_REF on a 1 Mohm resistor, the pair carried
   0.14 to 0.5 uA. The open plates' charge held VPU at 0.82 V at 400 ns against 0.73 V settled,
   and the drift was 0.113 MHz from a ramp and 0.119 MHz from a release at fast_hot (settle,
   working tree ahead of commit 6dd7356). The sink's gate now comes from a second branch at
   4 uA, set by a copy of the tail diode, and the level from the resistor branch alone.

Supply pushing at slow_cold, first attempt
   The class-AB line holds VPU within 17 mV over 1.6 to 1.95 V at ss, -40 C in a DC sweep of
   the bias alone, yet the pushing bench still read 1.65 MHz/V at code 0010b, with VPU at
   0.847 V before the step and 0.871 V after it (``signoff sim signoff/liaison.toml pushing
   --corner slow_cold --samples 0 -j 1`` on commit 6dd7356). The first line had read
   2.12 MHz/V there, so most of the pushing comes from elsewhere: the mirror copies' drain
   voltage, M1's drain junction at LX and the amplitude remain to be separated.

Drift after a supply ramp at ss, 105 C, 1.6 V
   With the class-AB line the carrier still drifted 0.124 MHz from a ramp at ss, 105 C, 1.6 V,
   where VPU stood at 1.072 V at 400 ns against a level near 1.02 V (``signoff sim
   signoff/liaison.toml settle --corner slow_cold --samples 0 -j 1``, the ``temp=105`` run, on
   commit 6dd7356). From a release the drift was 0.044 MHz, and the lowest plate was -0.071 V
   from both starts. The level resistor's temperature coefficient puts VPU 0.16 V higher there
   than at -40 C, which leaves the feed 0.155 V, and the descent after the wake window is not
   over by 400 ns. This is open.

Drift at ss, -40 C with VPU held through the wake window
   At slow_cold the class-AB line drifted 0.212 MHz from a ramp and 0.110 MHz from a release,
   against 0.058 and 0.018 MHz for the first line, with VPU at 0.901 and 0.892 V at 400 ns
   against 0.84 V settled (``signoff sim signoff/liaison.toml settle --corner slow_cold
   --samples 0 -j 1`` on commit 6dd7356). The lowest plate was -0.076 V and the trim change
   settled in 81 ns. Holding VPU at VDD through the window lifts the open plates to VDD, and at
   ss, -40 C the pull-ups conduct little near the level, so the plates come back down too
   slowly. This is open.
