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

The whole macro was run again once it was drawn, with the bias, the driver and the trim gates
extracted beside the core, the coil outside it, and the settle and OOK benches at an
80 ps step (``make crossings`` on commit 012b43c). Every row that the specification or our own
rows set at the signed corners held at every crossing, also at the rows' IREF of 9 uA, except
the lowest open plate after a supply ramp at ff_hot_high_cap (below). The figures that come
closest to their limits are these:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst at a crossing
     - Where
   * - start-up loop gain, worst of 16 codes
     - 1.22 (1.13 at IREF 9 uA)
     - ss_hot
   * - best trim code, codes to spare
     - 2 codes
     - ss_hot
   * - output power, untrimmed code
     - -17.97 dBm (-19.59 dBm at IREF 9 uA)
     - ff_hot_high_cap
   * - envelope rise, 5 Mb/s
     - 23.2 ns (31.6 ns at IREF 9 uA)
     - ss_hot
   * - first one 100 ns after a settled power-down, rise
     - 47.0 ns
     - ss_hot
   * - carrier drift after a supply ramp
     - 0.069 MHz
     - ss_hot
   * - trim change with the carrier on, settling
     - 549 ns
     - ss_cold_low_cap
   * - lowest open plate after a supply ramp
     - -0.103 V (our own limit -0.1 V)
     - ff_hot_high_cap
   * - power-down current
     - 0.35 uA
     - ff_hot_high_cap
   * - bit-3 switch, gate to drain
     - 1.957 V
     - ff_hot_high_cap

A few things are worth noting. The lowest open plate after a supply ramp reads -0.1026 V at
ff_hot_high_cap, against -0.092 V at fast_hot and -0.090 V at ss, 105 C, 1.6 V. The dip comes
about 87 ns into the ramp, before the carrier starts: the tail turns on and S falls while the
open plates of bits 1 and 2 are still charging toward VPU, and they follow S through their
units. With the core alone extracted the same case read about -0.08 V, so the drawn bias and
trim gates moved it. It is listed in ``signoff/pending`` as ``settle_plate_crossing``. After a
release from a settled power-down the lowest plate is -0.087 V at worst (ss_cold_low_cap).

The closed bit-3 switch still exceeds 1.95 V from gate to drain at both crossings with a 1.95 V
supply (1.953 V at ff_cold and 1.957 V at ff_hot_high_cap), which stays listed in
``signoff/pending``. The row ``iref_high_active_current`` holds the specification's 1.5 mA at tt
only; at the crossings the supply current at 11 uA reaches 1.522 mA (ff_hot_high_cap), which no
limit covers, and signoff sim reports that row as missed there, so ``make crossings`` ends with
status 1 on it and on the plate. The wake bench's ``bias_settle_ns`` is 942 ns at
ss_cold_low_cap, where the VPU replica runs short of headroom and VPU creeps to its final value;
it is a shown figure, and the carrier is on and in band within 175 ns at every crossing. The
trim window without the MIM overlap is in the ``trim_no_overlap`` table below.

The calibration's tap and prescaler were added to the macro after that run, so the whole run
was not repeated. Their own bench, ``prescaler``, was run at the five crossings on the macro
with both drawn (``signoff sim crossings/crossings.toml prescaler --corner ss_cold_low_cap``
on commit 378354b, and the other four crossings with ``-j 2`` on commit 444ceb1, which has the
same circuit and layout). DIV's count was exact at every crossing, at codes 0000b and 1111b,
the tap's pull was at most 0.028 MHz (ss_cold_low_cap) against our own 0.2 MHz, and the
current of the tap and prescaler at most 0.087 mA at ss_cold_low_cap and 0.155 mA over the
other four, against 0.3 mA. The
first run at ss_cold_low_cap, before the first divide-by-2 stage was widened, miscounted at
0000b (``doc/failures.rst``).

The schematic was not run again with the 45.6 nH coil or the drawn macro. Its table below is
from the 44 nH coil, where every row that was run held except the trim window at
ff_hot_low_supply, ff_cold and ss_cold_low_cap (best code 1111b), because the schematic carries
about 0.3 pF less than the extraction. The schematic is kept for block work and is not what is
signed off.

Extracted macro
---------------

The run ``make crossings`` on the whole drawn macro, with the coil outside it. The tables below
are generated from its logs.

.. include:: crossings/extracted.rst

Schematic
---------

The run ``make crossings NETLIST=--schematic`` with the benches startup, trim, carrier, wake,
bias_block and trim_block, after the repairs of the first cut. The ook and powerdown benches were
not run here, because they probe the bank's plates under the names of the flat extraction, which
the schematic does not have.

.. include:: crossings/schematic.rst
