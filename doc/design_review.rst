Design review
=============

The plan was checked by hand calculation before any circuit was drawn: linear pole analysis of the
core, describing functions of M1, the kit's model files, and the CPU time of each bench. Each line
below is a case that broke the first plan, with what was changed and the bench or run that now
covers it. Cases R1 to R9 come from the first review, and S1 and S2 from a second one. S3 was found in
simulation and changed the tail, so it is listed in the same form.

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
     - Not built yet: the envelope model and row ``model_agreement`` stand in the pending list.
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
     - A configuration of kind analog for the drawn core, with DRC, LVS and extraction, comes with
       the layout. Until then the carrier rows run on the schematic with estimated wire loads,
       and say so.
     - Not built yet: the drawn core stands in the pending list.
   * - S2
     - After a wake-up with DATA low, the first one steps S down by about 0.8 V, and the open bank
       plates pull charge from their bias. Fed from VG, that would sag M1's gate for over 100 ns.
     - serious
     - The pull-ups hang on their own line VPU, with its own branch and bypass, so VG does not
       see the step.
     - ``wake`` bench, second run: DATA low at release and the first one 600 ns later, with its
       rise time held to the envelope rise limit (row ``wake_first_rise``).
   * - S3
     - After a wake-up with DATA low, S stays near VDD - VT, and the first one slews it by 0.9 V
       through C2 and the bank with M1 off. At fast_hot and code 1111b the carrier then grows from
       about 10 mV and reaches 90% after 52 ns, close to the 60 ns limit.
     - serious
     - A keep-alive unit of the tail mirror sinks 24 uA from S whatever the data, so S idles near
       its working level. The same rise is 36 ns.
     - ``wake`` bench, second run, row ``wake_first_rise`` at every corner.
