Design review
=============

The plan was checked by hand calculation before any circuit was drawn: linear pole analysis of the
core, describing functions of M1, the kit's model files, and the CPU time of each bench. Each line
below is a case that broke the first plan, with what was changed and the bench or run that now
covers it. Cases R1 to R9 come from the first review, and S1 and S2 from a second one. S3 was found in
simulation and changed the tail, so it is listed in the same form. Cases C1 to C7 come from the
review of the first cut, which ran the schematic at the crossings of the specification's ranges.
Cases T1 to T6 come from a review of the signed design, run on the extracted core the way an
integrator would use it. Cases U1 to U6 come from a review of those margins on the
extracted core, and P1 to P4 from the review of the frequency calibration's plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 2 pF of the 3.3 pF tank on the drain, C1 = C2 = 2.5 pF, and the negative conductance
       of the core peaks at 1.6 mS against 2.1 mS of tank loss, so the oscillator never starts.
       Gm R n(1-n) only holds while Gm is well below w (C1 + C2).
     - serious
     - Sized from the exact admittance. Only the match and the devices load the drain, the bank
       sits across C2, C1 is 4.2 pF and C2 2.6 pF plus the bank.
     - ``startup`` bench (loop gain of every code, row ``startup_condition``), and the carrier
       and ook benches at every corner.
   * - R2
     - An envelope model whose amplitude is 2 Ibias R (1-n) misses the transistors by about 2 dB,
       because the fundamental of the drain current is 1.45 to 1.74 Ibias.
     - serious
     - The model takes its amplitude from a describing function of M1 and its growth from the
       exact admittance, and power is compared at the fundamental.
     - ``model`` bench at every corner: row ``model_agreement`` (output power of the model
       against the transistors) and our own row ``model_power``.
   * - R3
     - A 16-code sweep in trim and wake, ten mismatch samples and faults at every corner need
       about 41 minutes of CI on two cores.
     - serious
     - Binary search of the code in trim and wake, a 16-bit pattern, and the planted fault aimed
       at the shortest bench.
     - The per-bench CPU times of a whole CI run, recorded in the README.
   * - R4
     - Off-state bias resistors in the trim bank draw V/R in every code, 32 uA at 1111b, against
       the 5 uA power-down limit.
     - serious
     - Each bit's pull-up is a PMOS gated by its own trim pin, so it conducts only while its
       switch is open and no static path exists in any code or mode.
     - ``powerdown`` bench at codes 0000b and 1111b, the larger current reported.
   * - R5
     - The coil loss and the pull of Gm move the carrier by 4 to 8%, and the small MIM units
       spread by -14% to +15%, so at ff with low capacitance no code reached 415 MHz or below.
     - serious
     - The code is centred on the running frequency, found in transient, and both end codes are
       printed at every corner.
     - ``trim`` bench (``f_code0_mhz``, ``f_code15_mhz``) at every corner and over mismatch.
   * - R6
     - Clamping VG to VSS in power-down while LX still rings puts 2.5 V across gate and drain of
       M1 at fast_hot.
     - minor
     - VG is pulled to VDD in power-down with the replica opened, and the tail switch opens on the
       same PD edge.
     - Maximum drain-gate and drain-source voltages of M1 printed by the ``ook`` and
       ``powerdown`` benches.
   * - R7
     - Bank plates biased at VSS turn their switches on at each trough of the swing.
     - minor
     - The open plates are held at a bias line near VG by their pull-ups.
     - ``startup`` loop gain at every code, ``trim`` end codes.
   * - R8
     - A 2 pF gate bypass lets VG follow 15 to 20% of the source swing and costs as much Gm.
     - minor
     - 4 pF of MIM on VG, about ten times Cgs + Cgd of M1.
     - ``startup`` bench, whose AC includes the gate node, and the ``wake`` bench.
   * - R9
     - The series Cc into 50 ohm passes the second harmonic at about -14 dBc, so a peak-to-peak
       power reads high.
     - minor
     - Every power figure is the fundamental, taken by a DFT over whole carrier periods.
     - Unit test of the power measure on a two-tone signal.
   * - S1
     - A configuration of kind models alone never checks or extracts the drawn core, so the rows
       that ask for extracted transistors would pass on the schematic.
     - serious
     - The core is drawn by ``layout/core.tcl``. ``signoff/core.toml`` (kind analog) checks its
       DRC and LVS and holds ``core_startup`` on the extraction, and ``signoff/liaison.toml``
       simulates the extracted core in every bench.
     - ``signoff run signoff/core.toml``, and every row of ``signoff/liaison.toml``.
   * - S2
     - After a wake-up with DATA low, the first one steps S down by about 0.8 V, and the open bank
       plates pull charge from their bias. Fed from VG, that would sag M1's gate for over 100 ns.
     - serious
     - The pull-ups hang on their own line VPU, with its own branch and bypass, so VG does not
       see the step.
     - ``wake`` bench, second run: DATA low at release and the first one 100 ns later, with its
       rise time held to the envelope rise limit (row ``wake_first_rise``).
   * - S3
     - After a wake-up with DATA low, S stays near VDD - VT, and the first one slews it by 0.9 V
       through C2 and the bank with M1 off. At fast_hot and code 1111b the carrier then grows from
       about 10 mV and reaches 90% after 52 ns, close to the 60 ns limit.
     - serious
     - A keep-alive unit of the tail mirror sinks 24 uA from S whatever the data, so S idles near
       its working level. The same rise is 36 ns.
     - ``wake`` bench, second run, row ``wake_first_rise`` at every corner.
   * - C1
     - ``signoff run`` prints only what it judges, so the project's own open items (model,
       layout, datasheet) appeared nowhere in CI's output.
     - minor
     - ``make test`` ends by printing ``signoff/pending`` under a heading, whatever the verdicts.
     - Every CI run.
   * - C2
     - The trim bank did not cover the spread. The best code was an end code at fast_hot and at
       three crossings (1111b gave 408.0 MHz at ff, -40 C, 1.95 V, low passives), and 0000b left
       only 5 MHz above 405 MHz at ss, 105 C, 1.6 V. Extraction was expected to move the carrier
       down by several steps more.
     - serious
     - Units of 0.40 pF, C1 raised to 5.1 pF so that the bank still acts at its top codes, fixed
       C2 cut to 1.96 pF, and the tail raised to 1.34 mA to keep the loop gain of the top codes.
       The extracted core then ran 4% low at code 0000b, so the coil went from 47 to 44 nH.
     - ``trim`` bench prints ``code_margin``. Rows ``trim_window`` (signed corners),
       ``trim_window_ff_cold`` and ``trim_window_ss_hot`` fail when the best code is an end code,
       and the crossings run prints both end codes.
   * - C3
     - The start-up margin was thinnest at the crossings: loop gain 1.15 at ff, 105 C, 1.95 V, res
       low, cap high, and 1.17 at ss, 105 C, 1.6 V, high passives.
     - minor
     - The resizing of C2 keeps the worst crossing at 1.21 on the extracted core. C1 and C2 were
       chosen so that codes 0000b and 1111b limit the loop gain about equally.
     - Row ``startup_hot`` (ss, 105 C, 1.6 V through ``at`` at slow_cold). The ff, high-cap
       crossing is reached only by the crossings run, because a row cannot set the passives'
       corner.
   * - C4
     - The closed bit-3 switch sees slightly more than 1.95 V from gate to drain at 1.95 V supply,
       because its plate carries the carrier's ripple around 0 V while its gate sits at VDD.
     - minor
     - Not fixed. Every case above 1.95 V is listed in ``signoff/pending``
       (``bank_switch_stress``). A thick-oxide switch or a plate held above ground would remove it.
     - ``ook`` and ``powerdown`` benches (``bank_vgd_max_bit*``), and the crossings run.
   * - C5
     - At ff, -40 C, 1.95 V the wake bench's ``bias_settle_ns`` read the end of its window. VG
       settles within 5 mV by 500 ns, but carries 42 mV peak to peak of carrier ripple, which is
       wider than the 2% band.
     - minor
     - The settle measure judges each bias node on its mean over one carrier period, which nulls
       the ripple. VPU is judged with VG and NB.
     - Unit tests of the period mean and of a rippled node, ``wake`` bench at every corner, and
       ``bias_block`` in the crossings run.
   * - C6
     - Every wake run released PD about 300 ns after the supply ramp, so a macro that had slept
       for a long time was never the starting state.
     - minor
     - A third wake run starts from the power-down operating point, which the deck checks (VG and
       VPU at VDD, NB and KEY at 0 V) before it releases PD with DATA low.
     - Rows ``wake_up_settled`` and ``wake_first_rise_settled`` at every corner.
   * - C7
     - A rising DATA edge soon after PD release rose slower than 60 ns at the hot corners.
     - minor
     - DATA may rise from 100 ns after PD release. At the trimmed code, on the schematic, a
       first edge 50 ns after release rose in 52 to 61 ns at the hot corners and crossings,
       and one 100 ns after in at most 29 ns.
     - Rows ``wake_first_rise`` and ``wake_first_rise_settled`` hold the first one 100 ns after
       release, and the README's port table states the rule.
   * - T1
     - With PD low from the supply ramp, VPU rose from 0 V on its 2 uA feed and settled about
       3 us later. The open plates went down to -0.30 V meanwhile, and the carrier drifted by
       +0.9 MHz at fast_hot after the trim and carrier benches had timed it. A first one's draw
       on the plates took VPU down the same way.
     - serious
     - VPU is driven by a low-threshold NMOS follower over the old PMOS diode, whose gate comes
       from a replica of the same stack, so it sources what the bank draws after a ramp or a first
       one. In power-down VPU is still clamped to VDD, and its diode pulls it down at release. At ss, 105 C the
       carrier still drifted by 0.16 MHz, from VG's own settling after the wake boost. The boost
       now has two replica copies in place of one, which takes VG closer before its window closes.
     - ``settle`` bench and its rows ``settle_drift``, ``settle_plate_min`` and ``settle_trim``
       at fast_hot and at ss, 105 C, 1.6 V (carrier at 400 ns against 3 us, lowest open plate,
       a trim change from 1000b to 0111b with the carrier on).
   * - T2
     - Magic's sky130 rules extract each MIM's metal4-over-metal3 overlap as a capacitor beside
       the kit's MIM device (55.3 fF on a lone 25 x 25 um unit, 858 fF in the core), which the
       capm plate shields in silicon. The core ran about 2% low in frequency, and the tank was
       centred on that.
     - serious
     - Listed in ``signoff/pending`` as a tool row, because signoff refuses the corrected
       netlist as the core's extraction. The bench ``trim_no_overlap`` takes the overlap off
       signoff's extraction and runs the trim search. The coil went from 44 to 45.6 nH, which
       leaves two codes to spare at both ends with and without the overlap at the signed
       corners and the five crossings.
     - ``make lone-mim``, rows ``carrier_no_overlap`` and ``trim_window_no_overlap`` at every
       corner, at ff, -40 C, 1.95 V and at ss, 105 C, 1.6 V, and the crossings run.
   * - T3
     - The currents and the power follow IREF. At 12 uA the active current at tt was 1.60 mA,
       and at 8 uA the power at ss, 105 C, 1.6 V was -21.5 dBm.
     - serious
     - IREF is specified at 10 uA plus or minus 10%, which the existing margins hold. The
       thinnest ends are the active current at 11 uA at tt (1.495 mA) and the power at 9 uA at
       ss, 105 C, 1.6 V (-19.70 dBm), in the clean-clone run of .ci/run on commit 4049a1e.
     - Rows ``iref_high_active_current`` (11 uA, tt), ``iref_low_output_power``,
       ``iref_low_startup`` and ``iref_low_envelope_rise`` (9 uA, every corner), and the power
       and loop gain at 9 uA at ss, 105 C, 1.6 V.
   * - T4
     - A 100 ohm antenna moved the carrier by +7.5 MHz at tt, and a 25 ohm one cost 2.4 dB.
     - minor
     - The load pull on the 2:1 VSWR circle is in the datasheet, with the advice to trim with
       the antenna in place.
     - ``make sweeps`` (bench ``load_pull`` at tt and fast_hot).
   * - T5
     - The README quoted 52 to 61 ns for a first edge 50 ns after release from the schematic
       with the 47 nH coil.
     - minor
     - The sentence now quotes a run on the extracted core: 65.1 to 109.2 ns at tt, slow_cold,
       fast_hot and ss, 105 C, 1.6 V. The slowest case is slower than the review's 72.4 ns,
       because the carrier at ss, 105 C now reaches 90% about 155 ns after the release (125 ns
       before the VPU repair). The 100 ns rule stands, with the first one rising in 35.2 ns
       there.
     - ``signoff sim crossings/crossings.toml wake --at first_one=50e-9`` (outside CI).
   * - T6
     - A closed bank switch sees 1.9557 to 1.9563 V from gate to drain at fast_hot. M1's drain
       reaches 2.35 V above its bulk there.
     - minor
     - The switch stays listed as ``bank_switch_stress``. M1's drain-source voltage stays near
       1.70 V and its body bias inside the model's range, so M1 is no stress case.
     - ``ook`` and ``powerdown`` benches (``m1_vds_max``, ``bank_vgd_max_bit*``).
   * - U1
     - The pull-up line VPU did not fit 1.6 V. At ss, -40 C, 1.6 V its stack needed more than
       the supply, so VPU followed VDD and fell from VDD for microseconds after a PD release
       (0.89 V at 2.9 us), and the carrier moved by 1.37 MHz/V of supply at tt.
     - serious
     - Open. Three replacement lines were tried (``doc/failures.rst``, "Pull-up line at 1.6 V,
       three attempts not kept"), and each missed a settle row that the present line meets, so
       the line stays. With the trim gate stage of U2, the present line meets every settle row
       at fast_hot, slow_cold and ss, 105 C, 1.6 V, from a ramp and from a settled power-down.
       The pushing rows stay in ``signoff/pending``, because most of the pushing at slow_cold
       and fast_hot does not come from VPU.
     - ``pushing`` bench and row ``supply_pushing`` at every corner, and the settle rows at
       fast_hot, slow_cold and ss, 105 C, 1.6 V, after a supply ramp and after a release from a
       settled power-down.
   * - U2
     - A trim change from 1000b to 0111b with the carrier on took bit 3's plate to -0.319 V at
       fast_hot, because the switch's gate fell in about a nanosecond and its channel charge
       landed on a plate whose pull-up was not yet on.
     - serious
     - A gate stage for each bit (``cells/trim_gates.spice``) lets each switch gate rise in a
       few nanoseconds and fall over some 60 ns, so the pull-up conducts while the switch lets
       go. Bits 0 and 1 get gate bypasses like bits 2 and 3.
     - The settle rows on the lowest open plate, which now judge the whole run including the
       trim change.
   * - U3
     - During the supply ramp at fast_hot an open plate rose 0.56 V above VPU, the pull-ups'
       well, for about 14 ns.
     - minor
     - The excursion is given with its figures in the trim bank's comment and in the README's
       stress paragraph: 0.66 V at fast_hot and 0.94 V at slow_cold during a ramp, 0.16 V after
       a release.
     - ``settle`` bench (``plate_over_vpu_v``).
   * - U4
     - At ss, 105 C, 1.6 V with IREF 9 uA and a 100 ohm antenna the carrier was still growing
       when the code search timed it, so it read 401.53 MHz at 0100b where the settled carrier
       was 396.5 MHz.
     - moderate
     - Each probed code starts from a checked operating point with a DATA edge, and the timing
       (``benches/timing.spice``) fails a window with a missing crossing or an envelope that
       grows by more than 5% between its halves. Such a code gets one longer run, and the deck
       stops with an error if that one fails too. The carrier bench's Python measure applies
       the same growth limit.
     - ``tests/test_timing_deck.py`` (the benches' own timing text on a settled, a growing, a
       decaying and a stopped carrier of known frequency), the growth tests of
       ``tests/test_measure.py``, and the trim bench at that case (0100b at 396.27 MHz, best
       code 0011b, ``signoff sim`` at slow_cold with temp=105, iref=9e-6 and rant=100 on commit
       3bf644c).
   * - U5
     - With PD low through the supply ramp, a first one 100 ns after the ramp rose in 67.9 ns at
       tt and 203.1 ns at slow_cold, because the bias starts from zero.
     - minor
     - The README's port table gives the rule after a supply ramp (DATA from 600 ns, as the ook
       bench runs) and advises holding PD high through power-up.
     - ``ook`` bench at every corner (row ``envelope_rise``).
   * - U6
     - A clean-clone run of ``.ci/run`` took 23 min 28 s and about 140 CPU minutes, a quarter of
       it in the trim search, before the drawn macro and the calibration add their benches.
     - moderate
     - The search, carrier and phase-noise runs start from a checked operating point with a
       DATA edge instead of waiting for the bias after a supply ramp, and the carrier is timed
       over 25 periods. The README records the CPU time of every bench of a whole run.
     - ``make bench-times`` on the clean-clone run recorded in the README, and the figures of
       every changed bench against the run before (codes equal, carrier within 0.33 MHz).
   * - P1
     - At 32.768 kHz with WINDOW 5 the target for 405 MHz is 49,438, which a 14-bit TARGET
       wraps to 286. The count at 1000b wraps too, every bit is kept and the search ends at
       1111b (371.9 MHz at tt). At 8 MHz with WINDOW 0 one count is 64 MHz of carrier, and the
       search ends at 0100b or 0011b.
     - serious
     - TARGET and the DIV counter have 18 bits and the counter saturates, which holds the
       largest count of the legal windows (about 242,000). The datasheet gives the legal pairs of
       REFCLK and WINDOW, whose windows last from 8 us to 4 ms.
     - ``fcal`` bench at every corner: a calibration against 32.768 kHz with WINDOW 0 and one
       against 8 MHz with WINDOW 6, each ending at the law's nearest code, and the illegal pair
       of 8 MHz with WINDOW 0, which ends with DONE and a code in range (row ``logic_function``).
   * - P2
     - With REFCLK gated off as PD_IN rises during a calibration, the abort never runs, and
       the tap draws its on-current with PD high, some 60 times the power-down limit.
     - serious
     - The macro gates the tap and the prescaler with CAL_EN and SLEEP_B, so power-down never
       depends on fcal. PD_IN and RESET_N clear CAL_EN, BUSY and the DATA force in fcal without
       a clock edge, and a saturated DIV count ends a calibration whose reference has stopped
       during a count window, with ERROR.
     - ``powerdown`` bench, whose case with CAL_EN and PD high counts toward the row
       ``powerdown_current`` (0.284 uA at fast_hot in ``make test`` on commit 6f6c044); ``fcal``
       bench cases with PD_IN raised mid-count (CAL_EN fell 2.35 ns after PD_IN at tt) and with
       REFCLK stopped in the first count window.
   * - P3
     - A 50 fF tap capacitor into an inverter of 10 um of gate changes LX's load by about 9 fF
       between on and off, 0.5 MHz of carrier, so the code found is not the nearest one near a
       midpoint.
     - minor
     - The tap takes 15 fF from LX into a fixed 9 fF to VSS, and its input is biased through the
       same resistor from a replica whether on or off, so LX sees nearly the same load in both
       states.
     - ``prescaler`` bench at every corner (row ``tap_pull``, at most 0.2 MHz; at most
       0.020 MHz in ``make test`` on commit 6f6c044), and the same bench at the five crossings
       (``doc/crossings.rst``).
   * - P4
     - An abort by PD_IN left a partial count in the DIV domain, which the next calibration
       read as its first trial (40% of TARGET), so bit 3 was dropped at fast_hot and the search
       ended out of band.
     - minor
     - The DIV-domain flops are held in reset while CAL_EN is low, and the counter restarts
       at the opening edge of every window.
     - ``fcal`` bench: a calibration aborted by PD_IN mid-count, then a calibration to a code's
       own carrier, which must end at that code.
   * - D1
     - Documents overclaimed: REFCLK stopped between count windows hangs a calibration;
       first-one rise, release drift and wake-up hold under narrower conditions.
     - moderate
     - The logic stays; datasheet, README and fcal's header state the conditions.
     - No bench or run.
