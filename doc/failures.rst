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

Carrier timed while it still grew
   The code search timed 50 periods from 350 ns after the supply ramp. At ss, 105 C, 1.6 V with
   IREF at 9 uA and a 100 ohm antenna the bias was still waking then, the carrier was a few mV,
   and the search read 401.53 MHz at 0100b where the settled carrier is 396.5 MHz (finding U4 of
   the design review). Every code now
   starts from the awake operating point with data low, checked against the power-down clamps,
   and is timed from a DATA edge at 10 ns. ``benches/timing.spice`` sets each measured name
   before its ``meas``, requires 26 crossings after the window's start, and refuses a window whose
   second half swings more than 5% above its first. A code that fails gets one run to 800 ns and
   then ends the deck with an error. The carrier post command refuses the same growth. In the
   same case the search now reads 396.27 MHz at 0100b and picks 0011b at 403.99 MHz. Code 1111b
   still grew by 19% across its first window there, and its second run read 351.10 MHz from
   600 ns (``benches/trim.sp`` in ``signoff sim`` at slow_cold with temp=105, iref=9e-6 and
   rant=100, commit 3bf644c).

Open plates still charging after a supply ramp
   Timed 350 ns after a supply ramp, the carrier at slow_cold and 0000b read 427.96 MHz while the
   open plate of bit 0 was at 0.34 V. It was still rising (0.79 V at 2.3 us) and the carrier
   with it (428.36 MHz at 2.3 us). From the settled operating point the same code reads
   428.66 MHz at 70 ns and 428.65 MHz at 1 us. The old search therefore read the low codes at
   slow_cold up to 0.7 MHz low (0.32 MHz at the best code, 0010b), and the settled start removes
   that error. Both runs are 2.5 us and 1.2 us transients of the fixture at slow_cold, code
   0000b, run with ``signoff sim`` from a configuration outside the project on commit 9c7d55f.

Supply current over part of a period
   The carrier bench averaged the supply current over the last 100 ns. The coil carries a few mA
   at the carrier, and a window that is not a whole number of periods keeps part of it. At tt and
   1000b the 100 ns mean moved between 1.339 and 1.374 mA from one window to the next, while the
   mean over 50 whole periods stayed at 1.3581 mA from 140 ns to 2 us after either start. The
   carrier and load pull benches now average over the 25 periods that the carrier timing finds.

Kick edge on a time step
   With the kicks moved to 100 ns, the first kick at slow_cold began exactly on a 20 ps time
   step at 100.83 ns. ngspice then restarted from steps of a few zs, which the ten digits of the
   tables could not tell apart, and the phase-noise measure refused the reference run. The
   bench now writes its tables with 15 digits, and the same corner gives -114.68 dBc/Hz
   (``signoff sim`` of the pnoise bench at slow_cold, commit 3bf644c).

Pull-up line at 1.6 V, three attempts not kept
   At ss, -40 C, 1.6 V the pull-up line's stack (a low-VT follower over a PMOS diode whose well
   sits on VDD) needs more than the supply, so VPU follows VDD there and falls slowly after a
   PD release. Three lines were tried in place of it on branch ``pullup-line``, each with the
   pushing bench and the settle bench from a ramp and from a settled power-down
   (``signoff sim signoff/liaison.toml BENCH --corner C --samples 0 -j 1``).

   1. A 2 uA mirror copy in a 440 kohm poly resistor under a body-tied low-VT diode, copied by
      a matched follower loaded by a second such resistor, with both branches boosted in the
      wake window (commits 941b404 to e3a2af9). VPU held 0.84 V at slow_cold within 500 ns of
      a release and the pushing fell to 0.466 MHz/V at tt, but the line could sink only
      through its load. At fast_hot the open plates returned their charge after the window
      and the drift was 0.273 MHz from a ramp and 0.248 MHz from a release, where the line
      kept gives 0.005 MHz. The drift at ss, 105 C, 1.6 V was 0.100 MHz and the lowest plate
      -0.142 V. Pushing: 2.12 MHz/V at slow_cold and 1.82 MHz/V at fast_hot.
   2. The same level with a low-VT PMOS sink follower whose replica hung from the level on a
      1 Mohm resistor. The pair carried 0.14 to 0.5 uA, and the fast_hot drift was 0.113 MHz
      from a ramp and 0.119 MHz from a release.
   3. A class-AB pair, the sink's replica fed by 4 uA from a copy of the tail diode, with VPU
      held at VDD through the wake window so that the open plates stay up while the tail turns
      on (commit 6dd7356). Every settle row held at fast_hot (drift 0.008 MHz), but the
      drift was 0.212 MHz from a ramp and 0.110 MHz from a release at slow_cold and 0.124 MHz
      from a ramp at ss, 105 C, 1.6 V, where the line kept gives 0.08 MHz. Near the level the
      pull-ups conduct little at ss, so plates lifted to VDD in the window come down too
      slowly. Pushing was still 1.65 MHz/V at slow_cold and the active current at IREF 11 uA
      reached 1.4968 mA.

   Each attempt missed a settle row that the line kept meets, so the line stays as it was. The
   pushing of the line kept is 1.40, 5.40 and 1.65 MHz/V at tt, slow_cold and fast_hot (the
   same command on the pushing bench, on commit 7dbf88c). At slow_cold VPU gives most of it, as it rises by
   0.27 V over the step, but the class-AB line held VPU within 24 mV and still read 1.65 MHz/V,
   and at fast_hot the carrier falls as the supply rises, against the sign of a VPU effect. The
   mirror copies' drain voltage, M1's drain junction at LX and the amplitude's pull on the
   frequency remain to be separated. The pushing rows and the new
   settle rows that the line misses stay in ``signoff/pending`` with these figures.

Driver PMOS twice as wide as drawn
   The first LVS of the driver found the KEY inverter's PMOS at 8 um where the schematic has
   4 um in two fingers. The kit's MOS generator takes the width of one finger, not the total.
   The driver and trim gate scripts now pass the total width divided by the finger count.

Second gate contact of a two-finger PMOS
   The generator puts the gate contacts of a two-finger device one at the bottom and one at the
   top, whatever ``topc`` and ``botc`` say, and each contact's metal1 is below the minimum area
   on its own. A poly bar joining the fingers under the diffusion broke the poly spacing between
   them. The two contacts are now joined by a metal1 loop round the right side, and the right
   source strip reaches the VDD rail in metal2 over it.

Trim gate bypass straps near the MIM plate
   The first trim gate layout put the metal3 landing of each bypass's top-plate strap 0.8 um
   below the plate, and both decks refused it: the capacitor needs 1.34 um to unrelated metal3
   (capm.11 in Magic) and the bottom plate 1.2 um (capm.2b_a in KLayout). The bypass row now
   starts 2.1 um above the landings.

ANT strap too close to the plate of Cc
   The ANT pin's 6 um metal4 strap, drawn from the bottom of the match's ANT pad, was 0.395 um
   from the top plate of Cc, and a metal4 wider than 3 um needs 0.4 um (met4.5b). The strap
   starts 0.05 um up the pad.

Bias resistors extracted as generic poly in the macro
   The first LVS of the whole macro found the bias block's three high-resistance poly resistors
   as generic poly resistors. Magic had written the GDS after its own DRC run, and a GDS written
   after ``drc check`` carries no RPM implant (86/20) over the resistor bodies, even with the
   GDS output style set again. ``layout/liaison.tcl`` now writes the GDS and the LEF first and
   runs the DRC after them.

MIRROR kicked as the wake window closed
   In the first drawn bias the BOOST_GATE and MIRROR bars ran side by side under the whole
   mirror row, with 15.8 fF between them. When the window closed, the step of BOOST_GATE to VDD
   pulled NB down by 9 mV, and ``settle_nb`` of the bias block bench grew from 95 ns on the
   schematic to 288 ns (ngspice on a copy of ``benches/bias_block.sp`` that includes the
   extracted bias, tt, commit 7a240c1). A VDD line now runs between the two bars, the switching
   drain bars are the furthest from the row, and the timer logic and the boost gate switches
   sit by the right-hand columns. The two nets keep 6.3 fF, 4.6 fF of it inside the mirror
   row, where the boost units are interleaved with the units on MIRROR, so NB still dips by
   3.4 mV about 270 ns after the release and ``settle_nb`` reads 280 ns (same deck and corner,
   commit 8607cf9). This is still open.

Drawn tail feed fault that shorted the bias
   The planted fault ``tail_feed_fingers`` gives the tail feed 8 units of the mirror row. The
   first script took NB, VG, BOOST and VDD up from particular units, so the shorter row of the
   patched script moved other units under those risers and shorted several nets. The row is
   now centred on a fixed x and the risers leave the drain bars midway between two strips at
   fixed places, so the patched layout matches a schematic with an 8-finger feed and has no
   other change.

CI over 30 minutes with the macro extracted
   The first ``make test`` with every row on the whole extracted macro took 30 min 5 s wall
   and 174 minutes of CPU (commit d21dfeb), against 18 minutes and 106 minutes before with the
   core alone extracted. The extraction draws the bias mirror as 51 separate units and adds
   its wiring, and the same OOK runs took 1.29 times the CPU of the earlier netlist when both
   ran side by side. Short bias runs of a helper shared the machine for part of that run, and
   its benches that nothing changed since ran about 1.5 times slower than in the next run, so
   part of the excess was the machine's. The settle, pushing and OOK benches (ook, ook10 and
   ook20) now step at 80 ps in place of 40 ps. Each of their figures compares the carrier with
   itself in the same run or reads the envelope, where the trapezoidal rule's frequency error,
   about 1.4 MHz low at 80 ps, drops out. Against the 40 ps run of d21dfeb the settle figures
   at fast_hot moved by at most 0.001 MHz in drift, 0.5 mV in the lowest plate and 2 ns in the
   trim change, the pushing at tt by 0.023 MHz/V, the envelope edges by at most 0.8 ns, the
   energy per bit by under 0.01%, and the largest M1 drain voltage at fast_hot by 68 mV
   (``signoff sim`` at the named corner, ``--samples 0``). The next ``make test``, alone on the
   machine, took 14 min 42 s and 84 minutes of CPU (commit 27ad46e).

Bias outputs off their risers in the macro
   After the last revision of the drawn bias the macro's LVS found nb and vpu unmatched. The
   bias had moved its NB and VPU pins to x 46.87 and 61.21 um of its cell, and the top level
   still brought its metal2 risers down at the places of the first passing bias. The risers in
   ``layout/liaison.tcl`` now land on the final pins, and the macro matches again.

Coil listed as a cell of the macro's configuration
   The first ``signoff run signoff/macro.toml`` failed ``macro_output_power`` with "coil has no
   layout yet", because a configuration of kind analog holds every listed cell to its layout and
   the coil is off the macro. The coil now comes in through ``[spice] include``, and the row is
   met on the extracted macro at every corner.

Open plate below -0.1 V at one crossing on the extracted macro
   ``make crossings`` on the whole extracted macro (commit 012b43c) read -0.1026 V on the lowest
   open plate after a supply ramp at ff, 105 C, 1.95 V with low resistors and high capacitors,
   against our own -0.1 V, where the same case read about -0.08 V with the core alone
   extracted. The dip comes about 87 ns into the ramp, before the carrier starts: the tail turns
   on and S falls while the open plates of bits 1 and 2 are still charging toward VPU (0.85 V
   then), and they follow S through their units. The drawn bias differs from its schematic in
   its wiring and in a wake window some 30 ns longer (its timer carries 46 fF more); which of
   them moves the dip was not separated. It is not repaired yet and stands in
   ``signoff/pending`` as ``settle_plate_crossing``.

Tap pull read through the 80 ps step
   The first prescaler bench stepped at 80 ps like the settle and pushing benches and read a
   pull of 0.60 MHz at code 0000b at tt on the schematic (``signoff sim signoff/liaison.toml
   prescaler --corner tt --samples 0 -j 1 --schematic``, netlists of commit 073f739). The same
   deck with the step at 40, 20 and 10 ps read 0.046, 0.016 and 0.018 MHz. The trapezoidal
   rule's frequency error at 80 ps is smaller while the dividers' edges force short steps, so
   it no longer drops out between CAL_EN low and high. The bench steps at 20 ps, and its windows
   with CAL_EN low lie before and after the one with CAL_EN high, because the carrier still
   drifts by about 0.09 MHz between 130 and 430 ns after start-up at tt.

Tap pull over the limit at slow_cold
   With the 15 fF MIM straight into the input inverter the pull was 0.202 MHz at code 0000b at
   slow_cold on the schematic (same command at slow_cold, commit 91f8bda). The inverter's input capacitance
   grows when it switches, and LX sees that change through the divider that the MIM forms
   with the input node. A fixed 8 fF MIM from the input node to VSS lowers the ratio from 0.83
   to 0.58, and the pull fell to 0.123 MHz. The lower swing at the input then missed counts at
   half the smallest LX swing, so a second inverter at the input's trip point was added before
   the clock inverter (commit 364feb5). At 340 MHz and ss, -40 C, 1.6 V with half the swing the
   divider still miscounts (ratio 8.36 in a block run of the tap and prescaler), while it
   counts exactly at the full swing. That margin is open.

Series stack drawn as one device with two fingers
   The first halver drew each series pair of the prescaler as one kit device with two fingers
   and unjoined gates, so that the shared strip would be the stack node. With its gate contacts
   on one side only, the generator contacts every other finger, and the column to the first
   finger's gate landed on a source strip (Magic DRC, met1.2). Every transistor of the tap and
   the prescaler is now a single finger, and each stack node has a short track of its own.

Gate columns of the two rows on one line
   In the first tap, the gate column of an NMOS rose to its track where the gate column of the
   PMOS above came down to another, at the same x. DRC passed, because the two columns merged,
   and the block's LVS found TAP_OUT joined to ENABLE_B and TAP_IN to TAP_BIAS. The tap's PMOS
   row now starts half a device to the right, so no two gate columns share a line.

Tap placed by its resistor's corner
   The tap's bias resistor lies over the prescaler, 31.8 um left of the tap's origin, and Magic
   moves a placed cell by the corner of its bounding box. The first macro therefore put the tap
   over the match, and DRC found its wiring against Cp. ``draw_tap`` now hands its left reach to
   ``layout/liaison.tcl``, which adds it to the placement.

CLK and ENABLE_B on one height in the tap
   When the gain inverter came in, the tap's middle channel had one track too few, so CLK and
   ENABLE_B were given one height, CLK only at the prescaler's edge. CLKOFF, whose gate is on
   ENABLE_B, stood at the left end of the NMOS row, so ENABLE_B's track reached back over CLK's
   and the block's LVS found the two ports shorted. CLKOFF now stands right of CKN, and
   ENABLE_B's track starts right of the CLK riser.

Tap pull from the drawn wiring
   The first drawn tap pulled the carrier by 0.061 and 0.189 MHz at codes 1111b and 0000b at tt
   on the extracted macro, where the schematic gave 0.018 and 0.019 MHz (``signoff sim
   signoff/liaison.toml prescaler --corner tt --samples 0 -j 1``, with and without
   ``--schematic``, on the tap of commit c3fe924). Nodes that swing rail to rail with the carrier
   coupled into the input: the fixed MIM's metal4 to TAP_IN crossed TAP_GAIN's riser (1.0 fF
   from TAP_GAIN to TAP_IN), and the TAP_BIAS riser ran beside it (2.0 fF from TAP_GAIN, which
   reaches TAP_IN through the bias resistor). The fixed MIM now sits over the coupling MIM, and
   the TAP_GAIN and TAP_BIAS risers changed places, which left 0.1 fF and 0.2 fF. The pull
   is 0.017 and 0.022 MHz on the extracted macro at tt.

Tap silent at slow_cold on the extracted macro
   The prescaler bench counts exactly on the extracted macro at tt and fast_hot, but at
   slow_cold and code 0000b DIV rose once in the window and the bench stopped (``signoff sim
   signoff/liaison.toml prescaler --corner slow_cold --samples 0 -j 1``, commit 0b69265). LX
   swung 0.57 V, TAP_IN 0.27 V and TAP_OUT 0.30 V, so the two minimum inverters had a gain
   near one at 430 MHz, and TAP_GAIN and CLK stayed put. On the schematic TAP_IN swung 0.34 V
   and TAP_OUT 0.84 V. The drawn wiring puts 6.8, 4.1 and 5.9 fF on TAP_IN, TAP_OUT and
   TAP_GAIN (the fixed MIM is drawn at 2 x 2 um, the kit's smallest, where the netlist has
   1.85 x 1.85 um). The schematic with those loads added miscounts by 5 at the same corner and
   code, so the tap needs more gain at the carrier than its netlist gives. It is not repaired
   yet.

Self-biased inverters without gain at ss, -40 C
   Wider inverters did not repair the silent tap at slow_cold. In a block run of the tap and
   prescaler at ss, -40 C, 1.6 V with the drawn wiring added as 6.8, 4.1 and 5.9 fF and LX at
   0.4 V peak to peak, the input inverter gave a gain of 0.8 at 500 MHz at twice its width and
   the chain still did not clock. The two thresholds nearly fill the 1.6 V supply there
   (0.84 and 0.89 V in a 1/2 um pair), so an inverter at its trip point runs in weak
   inversion on about 0.8 uA. Its transit frequency is then near the carrier, and width adds
   capacitance as fast as it adds gain. Stages of different width also rest at different trip
   points, because the kit's models are binned by width, and the gain stage after them sat at a
   rail.

   Each stage is now an NMOS under a PMOS current source (0.84 um at 0.15 um under 0.84 um at
   1 um, gate on ENABLE_B), so the stage needs only the NMOS threshold and its source is also
   its switch. A replica of the pair biases the input through the same resistor, and the gain
   stage copies the input stage, so each output rests at the replica's level. The same block
   run counts exactly at 340 and 500 MHz at ss, -40 C and at ss, 105 C, and at half the
   smallest swing (0.28 V peak to peak at 500 MHz, ss, -40 C). On the extracted macro the
   prescaler bench counts exactly at slow_cold, tt and fast_hot (``signoff sim
   signoff/liaison.toml prescaler --corner C --samples 0 -j 1``, commit 5c848c0), with a pull of
   at most 0.019 MHz and a tap current of 0.066 to 0.152 mA.

First halver marginal at ss, -40 C with low capacitors
   With the tap clocking, the crossings run counts exactly at ss_hot, ff_hot_low_supply,
   ff_cold and ff_hot_high_cap but fails at ss_cold_low_cap, code 0000b (about 467 MHz), where
   five DIV rises spanned 103 ns against the 68.5 ns of 32 carrier cycles (``signoff sim
   crossings/crossings.toml prescaler --corner ss_hot,ff_hot_low_supply,ff_cold,ss_cold_low_cap,ff_hot_high_cap
   --samples 0 -j 2``, commit 5c848c0). A copy of that run's deck with CLK and the first
   halver's output saved shows CLK rail to rail and exactly one rise per carrier cycle (TAP_IN
   at 0.35 V peak to peak for 0.75 V at LX). The first halver's output rises slowly and only to
   about 1.1 V on some cycles, so its rising edges alternate 3.4 and 5.1 ns apart where they
   should be 4.3 ns. That copy happened to count exactly, so the first halver is at its limit
   at this corner rather than plainly too slow. The first halver's output stage and the
   dividers' supply switch (4 um at 0.25 um, about 2 kohm at ss, -40 C) are the suspects. It is
   not repaired yet.

Two rising edges from each bridge crossing
   The first calibration bench never started a search. Its adc_bridge models had thresholds at
   30% and 70% of the supply, so every edge of REFCLK passed through the bridge's unknown state,
   and Icarus takes both 0 to x and x to 1 as rising edges, so each flop was clocked twice. The
   bridges into fcal now have one threshold at half the supply, and fcal runs as in its RTL.

Trim law scaled as a ratio
   The first law took the small-signal resonance at LX at each code and scaled it by the ratio
   of one transistor carrier to it. That ratio moves with the code (0.9195 at 0100b, 0.9238 at
   1000b, 0.9328 at 1100b at tt), so a scale from 0100b left code 1000b 1.8 MHz low and one from
   1100b 3.8 MHz high. The difference of 1/f^2 between the two, a fixed extra tank capacitance,
   holds much better next to the compared code: from 0111b it puts 1000b within 0.04 MHz of the
   transistors at tt (transistor runs at codes 0100b, 0111b, 1001b and 1100b on the extracted
   macro of commit d1eba8f). The law is now shifted that way, from the run at 0111b, which
   shares no bit with 1000b.

REFCLK-stop case at eight minutes a corner
   The first fcal bench took about 11 minutes of one core a corner, 503 s of it in the case
   whose reference stops, because that case runs 5.4 ms until the DIV counter saturates. Over
   its first 320 us it took 670,000 timepoints and rejected 209,000 of them (26 s of CPU at
   tt). Three things held the step down. XSPICE lowers trtol from 7 to 1 in any circuit with an
   A device, so the quadrature pair behind DIV, which then turned at carrier / 32, was held
   below 3 ns by its truncation error. The 20 fF load on DIV, charged through the model's
   1 ohm, cut the step at every edge. XSPICE also limits each Newton step of a code model's
   analog input to 0.1 V, so every DIV edge at the adc_bridge cost about ten more iterations.
   The pair now turns once every 16 DIV periods, the bridges' limit is lifted with the options
   convabsstep and convstep, and the stop case steps at 5 ns with DIV unloaded: 66,000
   timepoints with 25 rejected and 3.4 s over the same 320 us, and 62 s for the whole case at
   tt (``signoff sim signoff/liaison.toml fcal --corner tt``, commit 4417910). The deck counts
   10,000 DIV periods with the reference stopped and reads 387.28 MHz against 387.57 MHz from
   the law, the trapezoidal rule's warp at that step.

fcal bench blind to a wrong neighbour at tt
   With the planted fault ``tests/faults/fcal_neighbour_choice.patch`` applied to fcal's RTL,
   the calibrations of the fcal bench at tt ended on code 0100b where 0101b is nearer, and the
   bench still passed. Both of its targets, 405 MHz and 400 MHz, lay within one count of the
   midpoint between two codes of the tt law after the merge of the tap (405.12 MHz between
   0100b and 0101b, 399.47 MHz between 0101b and 0110b), and there either code is a right
   answer. The second calibration of the high-reference case now aims at the carrier of the
   code nearest 400 MHz, taken from the law at each corner, so only that code is right. With
   the fault that calibration ends on 0100b against 0101b at tt.

First halver starved by the tap's short clock low phase
   The saved waveforms of the failing ss_cold_low_cap run show the tap's CLK high for 1.53 ns
   of each 2.14 ns carrier period, since TAP_GAIN swings from 0 to 1.23 V and stays below the
   clock inverter's threshold for most of the period. The first halver must recharge HOLD
   through its two 1 um series PMOS and PRE through its 0.84 um PMOS in the low phase, and
   there HOLD reached only 1.0 V. PRE then fell too slowly in the high phase, HALF did not
   toggle, and the next cycle made up for it. The tap and prescaler cut from the extracted macro
   of that run, with LX driven by a 0.75 V peak to peak sine at 467 MHz at ss, -40 C, 1.6 V, high
   resistors and low capacitors, repeats the fault (five DIV rises in 102.8 ns, where 32 cycles
   are 68.5 ns). A block deck of the prescaler schematic with the extracted wiring taken to
   ground and a clean CLK with 200 ps edges at the same corner counts exactly at 500 and 550 MHz
   at an even duty cycle, but not when CLK is high for 75 % of the period at 550 MHz or 80 % at
   500 MHz.

   The first halver is now a cell of its own, the halver with 2 um PMOS and 1.68 um NMOS (XN3
   stays minimum), drawn taller on the same rows and tracks. The dividers' supply switch went
   from 4 to 6 um, because the wider stage's edges dip VDIV further. The block deck now counts
   exactly at 500 and 550 MHz at 50, 75 and 80 % high, and at 650 MHz at 75 %, with VDIV at
   1.43 V or more. The cut with the new sizes applied counts exactly at 467 and 500 MHz with LX
   at 0.75 V peak to peak, and at 500 MHz with 0.5 V. Off, tap and prescaler draw 0.27 nA at ff, 105 C, 1.95 V
   (operating point of the two schematics, CAL_EN low). On the extracted macro the prescaler
   bench counts exactly at ss_cold_low_cap (``signoff sim crossings/crossings.toml prescaler
   --corner ss_cold_low_cap --samples 0 -j 1``, commit 378354b), with a pull of at most
   0.028 MHz and a tap current of at most 0.087 mA, and it counts exactly as well (``signoff sim
   signoff/liaison.toml prescaler --corner C --samples 0 -j 1``, commit 39a50ac) at slow_cold,
   tt and fast_hot, with a pull of at most 0.020, 0.015 and 0.018 MHz and a tap current of at
   most 0.082, 0.121 and 0.161 mA. The other four crossings count exactly too (``signoff sim
   crossings/crossings.toml prescaler --corner ss_hot,ff_hot_low_supply,ff_cold,ff_hot_high_cap
   --samples 0 -j 2``, commit 444ceb1), with a pull of at most 0.021 MHz and a tap current of at
   most 0.155 mA.

Device sweep of the model bench slowed by the calibration blocks
   With the tap and prescaler in the macro, the model bench's DC sweep of M1's source
   (``benches/model/device.sp``, 2,751 points) needed dynamic gmin stepping at every point and
   took over 8 minutes at tt, where it took 41 s before. With CAL_EN low, the switched supplies
   of the tap and the dividers and the stages behind them are held by off devices alone, and
   under ngspice's HSPICE-compatible mode the matrix is near singular there. A shunt of 10 Gohm
   on every node (``.options rshunt=1e10``, at most 0.2 nA a node against the milliamperes
   swept) settles them: 276 points of the sweep ran in 15 s with no gmin stepping, against 64 s
   with it, and the whole sweep in 160 s, on a copy of the tt run folder of commit 824460e. A
   shunt of 1e9 and 1e11 ohm took 26 and 19 s on the short sweep. The transient benches start
   from one operating point and do not show it.

   The shunt alone still left gmin stepping at every point at slow_cold, so the sweep also takes
   a stricter pivot choice (``pivrel=1e-2``): on a copy of that run folder the whole sweep then ran
   in 128 s with no gmin stepping, and its drain current matched a copy of the macro without the
   tap and prescaler within 1 pA. In ``make test`` on commit 6f6c044 the sweep ran without gmin
   stepping at the three corners, but in the copy of the planted fault tail_feed_fingers at
   slow_cold it stepped at every point again and took about 10 minutes. That part is not solved.
