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
