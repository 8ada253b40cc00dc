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

On the extracted core every row held at every crossing. The figures that come closest to their
limits are these:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst at a crossing
     - Where
   * - start-up loop gain, worst of 16 codes
     - 1.21
     - ff_hot_high_cap and ss_hot
   * - best trim code, codes to spare
     - 0011b, 3 codes
     - ss_hot and ff_hot_high_cap
   * - carrier at the best code
     - 401.3 MHz
     - ss_hot
   * - output power, untrimmed code
     - -17.7 dBm
     - ff_hot_high_cap
   * - envelope rise, 5 Mb/s
     - 22.5 ns
     - ss_hot
   * - first one 100 ns after a settled power-down, rise
     - 31.8 ns
     - ff_hot_low_supply
   * - power-down current
     - 0.35 uA
     - ff_hot_high_cap
   * - bit-3 switch, gate to drain
     - 1.957 V
     - ff_hot_high_cap

Two things are worth noting. The closed bit-3 switch exceeds 1.95 V from gate to drain at both
crossings with a 1.95 V supply (1.953 V at ff_cold and 1.957 V at ff_hot_high_cap in the ook
bench), and by a fraction of a millivolt in power-down. These cases are listed in
``signoff/pending``. The wake bench's ``bias_settle_ns`` reaches 780 ns at ff_hot_high_cap,
because the trim pull-up line VPU recovers slowly once the first one has stepped the open plates
down (also listed). It is a shown figure. The carrier is on and in band within 132 ns at every
crossing.

On the schematic core every row that was run held except the trim window at ff_hot_low_supply,
ff_cold and ss_cold_low_cap, where the best code was 1111b. This is expected: the coil was reduced to 44 nH to centre the window on the
extracted core, which carries about 0.3 pF more than the schematic, so the schematic now runs
about 4% high. The schematic is kept for block work and is not what is signed off.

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
