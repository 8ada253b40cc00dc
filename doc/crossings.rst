Crossings
=========

The signed corners pair the slow process with low supply and cold, and the fast process with high
supply and heat. The specification's ranges allow other pairings, and some of them are harder on
one block or another. Before the corners count as closed, the shortest bench of each block was run
once at five crossings, outside CI, with ``make crossings`` (configuration
``crossings/crossings.toml``, which includes ``signoff/liaison.toml``, no mismatch samples).

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.6 V
     - 105 C
     - high, high
   * - ff_hot_low_supply
     - ff
     - 1.6 V
     - 105 C
     - low, low
   * - ff_cold
     - ff
     - 1.95 V
     - -40 C
     - low, low
   * - ss_cold_low_cap
     - ss
     - 1.6 V
     - -40 C
     - high, low
   * - ff_hot_high_cap
     - ff
     - 1.95 V
     - 105 C
     - low, high

The rows of ``signoff/liaison.toml`` run at each crossing in place of the signed corners, and the
rows with ``at`` move each crossing's temperature as they do at the signed corners.

Results
-------

The extracted core was run again once the bias (the VPU follower and the doubled wake boost) and
the tank (the 45.6 nH coil) had settled, with the trim window without the MIM overlap and the
settle bench added to the benches. Every row that the specification or our own rows set at the
signed corners held at every crossing, also at the rows' IREF of 9 uA. The figures that come
closest to their limits are these:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst at a crossing
     - Where
   * - start-up loop gain, worst of 16 codes
     - 1.21 (1.12 at IREF 9 uA)
     - ff_hot_high_cap and ss_hot (ss_hot)
   * - best trim code, codes to spare
     - 0010b, 2 codes
     - ss_hot
   * - output power, untrimmed code
     - -18.11 dBm (-19.75 dBm at IREF 9 uA)
     - ff_hot_high_cap
   * - envelope rise, 5 Mb/s
     - 22.5 ns (30.8 ns at IREF 9 uA)
     - ss_hot
   * - first one 100 ns after a settled power-down, rise
     - 39.8 ns
     - ss_hot
   * - carrier drift after a supply ramp
     - 0.081 MHz
     - ss_hot
   * - trim change with the carrier on, settling
     - 474 ns
     - ss_cold_low_cap
   * - power-down current
     - 0.35 uA
     - ff_hot_high_cap
   * - bit-3 switch, gate to drain
     - 1.957 V
     - ff_hot_high_cap

A few things are worth noting. The closed bit-3 switch still exceeds 1.95 V from gate to drain at
both crossings with a 1.95 V supply (1.953 V at ff_cold and 1.957 V at ff_hot_high_cap), which
stays listed in ``signoff/pending``. The row ``iref_high_active_current`` holds the
specification's 1.5 mA at tt only; at the crossings the supply current at 11 uA reaches
1.528 mA (ff_hot_high_cap), which no limit covers, and signoff sim reports that row as missed
there, so ``make crossings`` ends with status 1 on it. The wake bench's ``bias_settle_ns`` is
927 ns at ss_cold_low_cap, where the VPU replica runs short of headroom and VPU creeps to its
final value; it is a shown figure, and the carrier is on and in band within 160 ns at every
crossing. The trim window without the MIM overlap is in the ``trim_no_overlap`` table below.

The schematic core was not run again with the 45.6 nH coil. Its table below is from the 44 nH
coil, where every row that was run held except the trim window at ff_hot_low_supply, ff_cold and
ss_cold_low_cap (best code 1111b), because the schematic carries about 0.3 pF less than the
extraction. The schematic is kept for block work and is not what is signed off.

Extracted core
--------------

The run ``make crossings`` on the drawn core, with the bias, the driver and the coil as
schematics. The tables below are generated from its logs.

.. include:: crossings/extracted.rst

Schematic core
--------------

The run ``make crossings NETLIST=--schematic`` with the benches startup, trim, carrier, wake,
bias_block and trim_block, after the repairs of the first cut. The ook and powerdown benches were
not run here, because they probe the bank's plates under the names of the flat extraction, which
the schematic does not have.

.. include:: crossings/schematic.rst
