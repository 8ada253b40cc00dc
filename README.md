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
        coil 47 nH, Q 5                               bias: PMOS mirror, M1 replica for VG,
              |                                          trim pull-up line VPU, power-down clamps
              LX ---- match: Cc series, Cp shunt ---> ANT ---> 50 ohm antenna
              |
    colpitts: M1 common gate (VG bypassed), C1 from LX to S, C2 from S to VSS
              |
              S ---- trim_bank: 1, 2, 4, 8 MIM units with NMOS switches, across C2 <- TRIM[3:0]
              |
    tail: 1:50 mirror, keep-alive unit, data switch <- KEY <- driver <- DATA, PD
```

The design follows the Colpitts design flow of *Analysis and Design of Colpitts Oscillator for
Short-range WSN* (Sections II and III, and the Appendix for the series-parallel match), with the
start-up sized from the exact admittance of the core rather than from Gm R n(1-n) alone, because
the device's Gm here is comparable to w (C1 + C2).

## Results

Every figure below comes from `signoff run signoff/liaison.toml` on this commit, in the CI run
of a clean clone (the same figures as `build/signoff/liaison/spec/values.csv` after `make test`).
All of them are from the schematic with estimated wire loads. No layout is drawn yet, so no
figure comes from an extracted netlist, and none from the envelope model.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Start-up loop gain, worst of 16 codes | at least 1 | 1.42 | 1.47 | 1.35 | met, schematic |
| Carrier at the best code (MHz) | 395 to 415 | 405.6 (0110b) | 406.5 (0001b) | 407.2 (1111b) | met, schematic |
| Carrier at the best code over 10 mismatch samples at tt (MHz) | 395 to 415 | 405.3 to 406.4 | | | met, schematic |
| Output power, untrimmed code (dBm) | at least -20 | -15.3 | -15.6 | -15.2 | met, schematic |
| Output power over 10 mismatch samples at tt (dBm) | at least -20 | -15.8 to -14.3 | | | met, schematic |
| Envelope rise, 5 Mb/s (ns) | at most 60 | 15.2 | 12.8 | 19.5 | met, schematic |
| Envelope fall, 5 Mb/s (ns) | at most 60 | 9.6 | 9.7 | 10.0 | met, schematic |
| Bit errors, 16-bit pattern at 5 Mb/s, typical alone | 0 | 0 | | | met, schematic |
| Bit errors, 16-bit pattern at 5 Mb/s | 0 | 0 | 0 | 0 | met, schematic |
| Wake-up, PD release to 90% envelope in band (ns) | at most 1000 | 98 | 105 | 127 | met, schematic |
| Power-down current, codes 0000b and 1111b (uA) | at most 5 at fast_hot | | | 0.27 | met, schematic |
| Active current, data at one (mA) | at most 1.5 at tt | 1.21 | | | met, schematic |
| First one after a wake-up with data low, rise (ns) | at most 60 | 12.8 | 6.4 | 35.8 | met, schematic |
| Model against transistors, output power (dB) | at most 1.5 | | | | pending: no model yet |
| 10 Mb/s bit errors (stretch) | 0 at tt | 0 | | | met, schematic |
| Phase noise at 1 MHz, estimate (stretch, dBc/Hz) | at most -100 | -115.6 | -115.2 | -115.9 | met, schematic |

The last row of our own (first one after a wake-up) holds the case where S starts far from its
working level. The phase-noise figure is an estimate: ngspice has no periodic noise analysis and
its devices are silent in transient, so the noise current at LX comes from `.noise` at the
data-on operating point and the impulse sensitivity from charge kicks in transient. The
cyclostationary noise of M1 and flicker noise are not modelled.

The ook and powerdown benches also print the largest voltages across M1 and the bank switches.
M1 sees at most 1.77 V from drain to source and 1.91 V from drain to gate (at fast_hot, during
the supply ramp). The closed switch of bit 3 sees 1.955 V from gate to drain at fast_hot, 5 mV
above the 1.95 V that a 1.8 V device may take, because its plate sits at 0 V under the carrier's
ripple. That excursion is open and listed in `signoff/pending`.

The planted circuit fault `tests/faults/tail_mirror_ratio.patch` (a tail mirror drawn with 5
output fingers in place of 50) drops the start-up loop gain to 0.23 to 0.30, and the faults check
catches it at every corner.

What is not built yet stands in `signoff/pending`, which `signoff run` prints: the envelope model
and its row, the drawn and extracted core with its configuration of kind analog, the crossings
run, the model and layout faults, and the datasheet, with the bank switch excursion above. Until
then the verdict is SIGNOFF OPEN.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V |
| DATA | input | OOK data, 1.8 V CMOS; one turns the carrier on |
| PD | input | power-down, active high |
| TRIM3 to TRIM0 | input | static trim code, binary; 1000b is the untrimmed code |
| IREF | input | 10 uA reference current sunk by the chip's bias generator |
| ANT | output | to the 50 ohm antenna |
| LX | analog | tank drain, where the coil meets the core |

TRIM must be static while the carrier is on. The best code differs by corner (about 0110b at tt,
0001b at slow_cold and 1111b at fast_hot), so it is found once per part against a frequency
reference.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, on the kit's devices, with the reason
for each size beside it.

| Block | File | Contents |
|---|---|---|
| colpitts | `cells/colpitts.spice` | M1 350/0.15 in 70 fingers, C1 4.2 pF, C2 3.3 pF, 4 pF gate bypass |
| tail | `cells/tail.spice` | 1:50 mirror (4/0.5 diode, 200/0.5 output), keep-alive unit, 30/0.15 data switch |
| trim_bank | `cells/trim_bank.spice` | 1, 2, 4 and 8 units of 0.35 pF, binary NMOS switches, PMOS pull-ups to VPU |
| match | `cells/match.spice` | Cc 0.9 pF series, Cp 0.4 pF shunt |
| core | `cells/core.spice` | the four blocks above with estimated wire loads; the part to be drawn |
| bias | `cells/bias.spice` | PMOS reference mirror, M1 replica with a poly resistor for VG, wake boost, VPU line, clamps |
| driver | `cells/driver.spice` | KEY = DATA and not PD, SLEEP and SLEEP_B buffers |
| coil | `cells/coil.spice` | 47 nH with 23.9 ohm in series (Q 5 at 405 MHz), a lumped model off the core |
| liaison | `cells/liaison.spice` | the macro: core, bias, driver and coil |

## Using the project

The project needs the `signoff` command of this machine image, ngspice 45 and the sky130A kit
under `PDK_ROOT`. Python packages are listed in `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | runs the whole transmitter at the typical corner (carrier and 5 Mb/s OOK benches) and prints its figures |
| `make test` | runs the Python tests, then `signoff run` on each configuration in `signoff/` |

`make sim BENCH=trim CORNER=slow_cold` runs one bench at one corner while designing (the block
benches `bias_block` and `trim_block` too, which no row uses), and
`make spiceinit` writes `benches/.spiceinit` so that a deck can be run by hand from `benches/`.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

## Benches

The benches are plain ngspice decks in `benches/`. Each one starts the oscillator from a supply
ramp or a PD edge with a bounded time step (40 ps, trapezoidal), drives DATA, PD and TRIM through
1 kohm with 0.2 ns edges, loads ANT with 50 ohm and sinks IREF with a kit NMOS mirror. The
Python package `liaison/` reads each run's waveforms and prints the figures (see
`liaison/README.md`).

| Bench | What it does | Runs a corner | Time at tt, slow_cold, fast_hot (s) |
|---|---|---|---|
| startup | AC of the whole macro at the data-on operating point, loop gain at each of the 16 codes | 16 AC | 2.6, 2.8, 2.2 |
| trim | binary search of the code, the neighbours, and codes 0000b and 1111b | 6 to 8 of 500 ns | 38.3, 27.5, 23.2; 36.0 a mismatch sample |
| carrier | data at one, code 1000b, power and supply current | 1 of 600 ns | 6.0, 5.8, 6.0; 7.1 a mismatch sample |
| ook | 16-bit pattern at 5 Mb/s after a supply ramp | 1 of 3.6 us | 40.0, 34.9, 38.4 |
| ook10 | the same pattern at 10 Mb/s, at tt | 1 of 2 us | 16.9 |
| wake | code search, then PD release with data at one, and with a late first one | 6 to 8 of 500 ns, then 1.5 and 1.1 us | 53.4, 48.6, 54.6 |
| powerdown | PD high with DATA toggling, codes 0000b and 1111b, at fast_hot | 2 of 2 us | 2.0 at fast_hot |
| pnoise | `.noise` at LX, then a placement run, a reference run and a kicked run | 3 of 1.1 us | 66.5, 69.4, 75.0 |

The times are those of the clean-clone CI run of this commit: for each run folder, from the
deck's writing to the post's last file, with one ngspice thread a run and eight runs side by side
on an 8-core machine. That run took 3 min 10 s of wall time and 17 min 33 s of CPU time in all,
Python tests, mismatch samples and the planted fault included, so about 9 minutes on two cores.

## Documents

- `doc/design_review.rst`: the cases that broke the plan, with their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `liaison/README.md`: the waveform measures and their definitions.
