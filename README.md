# Liaison

Liaison is an on-off keyed transmitter macro for the 405 MHz band, on SKY130, for a body-worn
sensor chip. An NMOS common-gate Colpitts oscillator drives a 50 ohm antenna directly through a
capacitive match, with no power amplifier. The data bit gates the oscillator's tail current at
5 Mb/s while the tail mirror's gate stays biased, so the carrier starts and stops within a small
part of a bit. A 4-bit MIM bank trims the tank from static pins, and a power-down pin takes the
macro down to leakage.

```
             VDD                                      IREF (10 uA sunk by the chip)
              |                                          |
        coil 44 nH, Q 5                               bias: PMOS mirror, M1 replica for VG,
              |                                          trim pull-up line VPU, power-down clamps
              LX ---- match: Cc series, Cp shunt ---> ANT ---> 50 ohm antenna
              |
    colpitts: M1 common gate (VG bypassed), C1 from LX to S, C2 from S to VSS
              |
              S ---- trim_bank: 1, 2, 4, 8 MIM units with NMOS switches, across C2 <- TRIM[3:0]
              |
    tail: 1:56 mirror, keep-alive unit, data switch <- KEY <- driver <- DATA, PD
```

The design follows the Colpitts design flow of *Analysis and Design of Colpitts Oscillator for
Short-range WSN* (Sections II and III, and the Appendix for the series-parallel match), with the
start-up sized from the exact admittance of the core rather than from Gm R n(1-n) alone, because
the device's Gm here is comparable to w (C1 + C2).

The core (`colpitts`, `tail`, `trim_bank` and `match`) is drawn by a Magic script from the kit's
device generators and is simulated as its extracted layout in every bench. The bias, the driver
and the coil stay schematic.

## Results

<!-- results: begin -->
Every figure below comes from the clean-clone run of `.ci/run` on commit 54306b4, read from
`build/signoff/liaison/spec/values.csv` and `build/signoff/core/spec/values.csv`. Every row is
simulated with the extracted core, and the bias, the driver and the coil as schematics. No figure
comes from the envelope model yet.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Start-up loop gain, worst of 16 codes | at least 1 | 1.458 | 1.496 | 1.405 | met |
| Start-up loop gain of the drawn core (`signoff/core.toml`) | at least 1 | 1.458 | 1.496 | 1.405 | met |
| Carrier at the best code (MHz) | 395 to 415 | 403.5 (0110b) | 403.4 (0011b) | 404.6 (1011b) | met |
| Carrier at the best code over 10 mismatch samples at tt (MHz) | 395 to 415 | 402.7 to 404.0 | | | met |
| Output power, untrimmed code (dBm) | at least -20 | -16.33 | -16.70 | -16.14 | met |
| Output power over 10 mismatch samples at tt (dBm) | at least -20 | -17.27 to -15.75 | | | met |
| Envelope rise, 5 Mb/s (ns) | at most 60 | 10.0 | 8.1 | 13.3 | met |
| Envelope fall, 5 Mb/s (ns) | at most 60 | 9.9 | 9.8 | 9.9 | met |
| Bit errors, 16-bit pattern at 5 Mb/s, typical alone | 0 | 0 | | | met |
| Bit errors, 16-bit pattern at 5 Mb/s | 0 | 0 | 0 | 0 | met |
| Wake-up, PD release to 90% envelope in band (ns) | at most 1000 | 99.7 | 100.5 | 110.7 | met |
| Power-down current, codes 0000b and 1111b (uA) | at most 5 at fast_hot | | | 0.28 | met |
| Active current, data at one (mA) | at most 1.5 at tt | 1.371 | | | met |
| First one 100 ns after a wake-up with data low, rise (ns) | at most 60 | 12.2 | 15.0 | 30.3 | met |
| Wake-up from a settled power-down, first one 100 ns after release (ns) | at most 1000 | 123.2 | 113.7 | 134.2 | met |
| Rise of that first one (ns) | at most 60 | 23.2 | 13.7 | 34.2 | met |
| Codes to spare beyond the best code | at least 1 | 6 | 3 | 4 | met |
| Codes to spare at ff, -40 C, 1.95 V and at ss, 105 C, 1.6 V | at least 1 | | 3 (ss, 105 C) | 4 (ff, -40 C) | met |
| Loop gain at ss, 105 C, 1.6 V, high passives | at least 1 | | 1.212 | | met |
| Model against transistors, output power (dB) | at most 1.5 | | | | pending: no model yet |
| 10 Mb/s bit errors (stretch) | 0 at tt | 0 | | | met |
| Phase noise at 1 MHz, estimate (stretch, dBc/Hz) | at most -100 | -115.0 | -114.7 | -115.2 | met |
<!-- results: end -->

`signoff/core.toml` ends in SIGNOFF PASS (zero DRC errors, an LVS match, the start-up row and
its planted fault), and `signoff/liaison.toml` in SIGNOFF OPEN with `model_agreement` alone open.

The extracted core is the layout that `layout/core.tcl` draws, extracted with capacitance by
signoff. signoff's own table calls every row "met on the schematic", because the bias, the
driver and the coil are schematics in the same simulation. The phase-noise figure is an estimate:
ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
current at LX comes from `.noise` at the data-on operating point and the impulse sensitivity from
charge kicks in transient. The cyclostationary noise of M1 and flicker noise are not modelled.

The rows of our own hold the trim window (the best code is never an end code, also at ff, -40 C,
1.95 V and at ss, 105 C, 1.6 V through a row's `at`), the loop gain at ss, 105 C, 1.6 V, and the
first one after a wake-up with DATA low, both after a supply ramp and from a settled power-down.
The worst crossing for the loop gain, ff, 105 C, 1.95 V with low res and high cap, is reached
only by the crossings run (1.21 on the extracted core), because a row cannot set the corner of the
passives.

The ook and powerdown benches also print the largest voltages across M1 and the bank switches.
At 1.95 V a closed bank switch sees a fraction of a millivolt to a few millivolts more than 1.95 V
from gate to drain, because its plate carries the carrier's ripple around 0 V. Every such case is
listed in `signoff/pending` as `bank_switch_stress`.

The crossings of the specification's ranges are in `doc/crossings.rst`, with every block's
shortest bench at five crossings, on the schematic and on the extracted core. What is not built
yet stands in `signoff/pending`, which `make test` prints at its end: the envelope model and its
row `model_agreement`, the planted fault that moves a figure of the model, the datasheet, the
bank switch excursion and the slow recovery of the trim pull-up line. Until those are closed the
verdict of `signoff/liaison.toml` is SIGNOFF OPEN.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V |
| DATA | input | OOK data, 1.8 V CMOS; one turns the carrier on. After PD falls, DATA may rise from 100 ns on |
| PD | input | power-down, active high |
| TRIM3 to TRIM0 | input | static trim code, binary; 1000b is the untrimmed code |
| IREF | input | 10 uA reference current sunk by the chip's bias generator |
| ANT | output | to the 50 ohm antenna |
| LX | analog | tank drain, where the coil meets the core |

A first rising edge of DATA earlier than 100 ns after the release still starts the carrier, but
at the hot corners it can take more than 60 ns to reach 90% while the bias settles (52 to 61 ns
for an edge 50 ns after the release, on the schematic with the earlier 47 nH coil). TRIM must be static while the carrier is
on. The best code differs by corner (0110b at tt, 0011b at slow_cold and 1011b at fast_hot on the extracted core), so it is found once per part against a frequency
reference.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, on the kit's devices, with the reason
for each size beside it.

| Block | File | Contents |
|---|---|---|
| colpitts | `cells/colpitts.spice` | M1 350/0.15 in 70 fingers, C1 5.1 pF, C2 1.96 pF, 4 pF gate bypass |
| tail | `cells/tail.spice` | 1:56 mirror (4/0.5 diode, 224/0.5 output), keep-alive unit, 30/0.15 data switch |
| trim_bank | `cells/trim_bank.spice` | 1, 2, 4 and 8 units of 0.40 pF, binary NMOS switches, PMOS pull-ups to VPU |
| match | `cells/match.spice` | Cc 0.9 pF series, Cp 0.4 pF shunt |
| core | `cells/core.spice` | the four blocks above; the drawn part |
| bias | `cells/bias.spice` | PMOS reference mirror, M1 replica with a poly resistor for VG, wake boost, VPU line, clamps |
| driver | `cells/driver.spice` | KEY = DATA and not PD, SLEEP and SLEEP_B buffers |
| coil | `cells/coil.spice` | 44 nH with 22.4 ohm in series (Q 5 at 405 MHz), a lumped model off the core |
| liaison | `cells/liaison.spice` | the macro: core, bias, driver and coil |

The estimated wire loads between the blocks of `liaison` stay as named capacitors. Inside the
core the extraction gives the real ones.

## Layout

![Drawn core](doc/core_layout.png)

The core measures 228.9 x 127.4 um (29,148 um², `core.area_um2`). `layout/core.tcl` draws it in
Magic from one script per block (`layout/colpitts.tcl`, `tail.tcl`, `trim_bank.tcl`,
`match.tcl`), each placing the kit's generated devices by its own coordinates. Colpitts sits in
the middle with C1 along its top, the gate bypass to the left and C2 to the right of M1. The
tail's row lies below it, the trim bank to its right and the match on top, each joined to its
neighbour by a short, wide metal3 bridge on S or LX. A metal1 VSS bus runs under the tail and
the bank, and the pins cross it on metal2 to the bottom edge.

The matching is done as follows. M1's 70 fingers are one device, symmetric about its middle drain
strip, with wide straps to LX and S and its gate fed from both ends inside a substrate ring. The
tail's row holds 60 single-finger 4/0.5 units in one orientation: a dummy, 28 output units, the
diode, the keep-alive unit, 28 output units and a dummy, inside its own ring. The bank's 15 units
and a dummy form a 4 x 4 array with bits 1 to 3 in common centroid and bit 0 and the dummy on the
inner diagonal, every unit strapped alike, and each switch below its bit's plate line.

`make layout` writes `build/layout/core.gds`, and `make picture` renders `doc/core_layout.png`
from it with KLayout's Python module. `signoff/core.toml` holds the core to zero DRC errors in
the kit's KLayout deck and in Magic's full rules, to an LVS match, and to the start-up row on its
extraction.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. The driver's few gates are
the macro's only logic, and they are hand-written transistors rather than synthesised logic, so
there is no OpenROAD flow.

| Patch | What it plants | Caught by |
|---|---|---|
| `tests/faults/tail_mirror_ratio.patch` | the tail's output row drawn with 5 units in place of 56 (rebuilt by `make layout`) | `startup_condition` in `signoff/liaison.toml`, at every corner (loop gain -0.018 to -0.014 in the CI run) |
| `tests/faults/bank_plate_via.patch` | the via3 cut between each bank switch's drain stack and its plate line left out | `lvs` in `signoff/core.toml` |
| `tests/faults/tail_feed_fingers.patch` | the tail diode's feed in the bias schematic given 8 fingers (16 uA) in place of 12 (24 uA), so the tail runs at 0.87 mA | `model_power` in `signoff/liaison.toml`: the model's `model.pout_dbm` falls from -16.8 to -22.5 dBm at tt and from -16.8 to -23.2 dBm at fast_hot |
| `tests/faults/driver_gate_polarity.patch` | the driver's NAND takes PD where it should take PD_B, so KEY is DATA and PD and the tail never opens while the macro is active | `startup_condition` in `signoff/liaison.toml` (loop gain -0.023 at tt) |

The figures of the last two come from `signoff sim signoff/liaison.toml model --corner tt,fast_hot`
and `signoff sim signoff/liaison.toml startup --corner tt`, each on a copy of the project with the
patch applied. With the tail fault the model still agrees with the transistors within 1.42 dB at
tt and 1.79 dB at fast_hot, where the loop gain has fallen to 1.14.

## Using the project

The project needs the `signoff` command of this machine image, which is the project's sign-off,
with ngspice 45, OpenVAF, Magic, Netgen and KLayout, and the sky130A kit under `PDK_ROOT`. Python packages
are listed in `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | draws the core, then runs the whole transmitter at the typical corner (carrier and 5 Mb/s OOK benches) and prints its figures |
| `make test` | draws the core, runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
`make sim BENCH=trim CORNER=slow_cold` runs one bench at one corner while designing (the block
benches `bias_block` and `trim_block` too, which no row uses). `make crossings` runs the shortest
bench of each block at the five crossings and writes `doc/crossings/extracted.rst`, and
`make crossings NETLIST=--schematic CROSSING_BENCHES="..."` does the same on the core's schematic.
`make spiceinit` writes `benches/.spiceinit` so that a deck can be run by hand from `benches/`.
`make model` compiles the envelope model with OpenVAF to `build/model/liaison.osdi`, which every
bench loads. `make long` runs the records that are too long for CI on the model (`doc/long.rst`),
`make sweeps` the transistor sweeps behind the datasheet (every trim code at each corner, and
power against supply and temperature), and `make plots` draws the datasheet's curves and fills its
tables from the last `signoff run` and those sweeps.

## Benches

The benches are plain ngspice decks in `benches/`. Each one starts the oscillator from a supply
ramp or a PD edge with a bounded time step (40 ps, trapezoidal), drives DATA, PD and TRIM through
1 kohm with 0.2 ns edges, loads ANT with 50 ohm and sinks IREF with a kit NMOS mirror. The
Python package `liaison/` reads each run's waveforms and prints the figures (see
`liaison/README.md`).

| Bench | What it does | Runs a corner |
|---|---|---|
| startup | AC of the whole macro at the data-on operating point, loop gain at each of the 16 codes | 16 AC |
| trim | binary search of the code, the neighbours, and codes 0000b and 1111b | 6 to 8 of 500 ns |
| carrier | data at one, code 1000b, power and supply current | 1 of 600 ns |
| ook | 16-bit pattern at 5 Mb/s after a supply ramp | 1 of 3.6 us |
| ook10 | the same pattern at 10 Mb/s, at tt | 1 of 2 us |
| wake | code search, then PD release with data at one, with the first one 100 ns later, and from a settled power-down | 6 to 8 of 500 ns, then 1.5, 1.1 and 0.85 us |
| powerdown | PD high with DATA toggling, codes 0000b and 1111b, at fast_hot | 2 of 2 us |
| pnoise | `.noise` at LX, then a placement run, a reference run and a kicked run | 3 of 1.1 us |
| model | block runs for the envelope model's parameters (operating point, AC at LX with the data at one and zero, M1's transfer curve, the tail's edges with LX held), then the model and the transistors on one keyed pattern | 2 AC, 1 DC sweep, 1 of 1.3 us and 1 of 650 ns |

The clean-clone run of `.ci/run` on commit 54306b4 took 10 min 33 s of wall time and
66 min 16 s of CPU time on this 8-core machine, with one ngspice thread a run: the core's layout
build, the Python tests, both configurations with their mismatch samples and planted faults. On
a 2-core machine that is about 35 minutes. The extracted core makes a transient run about 2.5
times slower than the schematic did.

## Envelope model

`model/liaison.va` is a Verilog-A model of the whole macro for OpenVAF, from DATA, PD and the
supply to the carrier amplitude at ANT. It has no events. The bias wake-up from PD release and
the tail's on and off edges are first-order states of their own, and DATA and PD are gated by
smooth steps. The tank amplitude A follows

    2 C_T dA/dt = (G_neg(Gm) - G_loss(Gm)) A + seed

where G_neg is -Re Y of the core's exact admittance Y = s^2 C1 C2 / (s (C1 + C2) + Gm) at the
running frequency, and Gm is the large-signal transconductance of M1, I1 / Vs. The fundamental
I1 comes from a describing function of M1's own transfer curve at the tail current, fitted as
I1 = gm Vs / (1 + u^p)^(1/p) with u = gm Vs / (2 Ibias), so that it runs from gm Vs for a small
swing to 2 Ibias for narrow pulses. Vs = A w C1 / |Gm + j w (C1 + C2)|. The seed is the ringing
that the tail's on edge leaves in the tank. The loss is the passive tank plus M1's own part,
which grows with its Gm, and the antenna sees A through the match's gain.

The bench `model` takes every parameter from block runs on the extracted core at the corner it
runs (see `liaison/README.md`), runs the model and the transistors on the same keyed pattern, and
prints `model.pout_error_db` for the row `model_agreement`. Our own row `model_power` holds the
model's output power to the specification's -20 dBm, so that a circuit fault that weakens the
carrier also shows in the model.

## Documents

- `doc/datasheet.md`: the macro's datasheet, with its curves and tables from the named runs.
- `doc/long.rst`: the records too long for CI, on the envelope model.
- `doc/design_review.rst`: the cases that broke the plan or the first cut, with their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`: every block's shortest bench at the crossings of the specification's ranges.
- `liaison/README.md`: the waveform measures and their definitions.
