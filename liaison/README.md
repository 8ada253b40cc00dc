# liaison: bench post-processing

`python3 -m liaison BENCH [options]` reads a table written by ngspice with

```
set wr_singlescale
set wr_vecnames
wrdata BENCH.txt v(ant) v(data) ...
```

from the run folder in `$SIGNOFF_DIR` (or `--file NAME`, relative to that folder
when it is set) and prints one `name = number` line per figure. Any missing,
empty or malformed input, and any measure that finds nothing, ends with exit
status 1 and a one-line reason on stderr; nothing is printed on stdout then.
Vector names match with or without `v(...)` and in any case.

| bench | options | figures |
| --- | --- | --- |
| `carrier` | `--window 100e-9`, `--resistance 50`, `--ant v(ant)` | `pout_dbm`, `f_mhz`, `growth` |
| `ook` | `--rate` (required), `--start 0`, `--bits` (all whole bits), `--data v(data)`, `--ant v(ant)`, `--supply v(vdd)`, `--current i(vsup)`, `--floor 1e-3` | `rise_ns`, `fall_ns`, `bit_errors`, `energy_pj` |
| `wake` | `--nodes v(vg),v(nb)` (required), `--pd v(pd)`, `--data v(data)`, `--data-edge`, `--prefix`, `--ant v(ant)`, `--floor 1e-3` | `wake_ns`, `bias_settle_ns`, `start_ns`, and `rise_ns` with `--data-edge`, each after `--prefix` |
| `pnoise` | `--reference`, `--kicked`, `--density`, `--ant v(ant)`, `--kick-file` with `--settle 30e-9` and `--span 8e-9`, or `--tkick 400e-9`, `--tspace 30.15e-9` and `--kicks 16`; `--charge 20e-15`, `--offset 1e6` | `pn_1mhz_dbc`, `sensitivity_rms`, `noise_current_pa`, `kick_count`, `f_mhz` |

The default table is `BENCH.txt`; a bench that writes another name needs `--file`.
`pnoise` reads three tables instead, see below.

## Definitions

- Carrier frequency: rising crossings of the antenna voltage through its median,
  with hysteresis of 10 % of the peak deviation; the mean over whole periods,
  leaving out periods more than 25 % away from the median period (keyed-off gaps).
- Fundamental amplitude: DFT at the measured frequency over the whole carrier
  periods that end at the window's end, on a grid of 64 points per period.
  Power is `A^2 / (2 R)` in dBm.
- Growth: the fundamental amplitude over the second half of the window against
  the first half. `carrier` refuses a carrier that grows by more than 5 %,
  because its frequency and power would be those of a start-up, not of the
  running oscillator.
- Envelope: amplitude of the fundamental from a single-bin DFT at the measured
  frequency with a triangular window two carrier periods wide (two one-period
  sums in cascade), centred on each instant of a 32-points-per-period grid.
  It nulls DC and every harmonic in steady state and neither leads nor lags a
  smooth amplitude change; a hard amplitude step is spread over about one
  period. A carrier off the measured frequency reads low with a little ripple:
  0.5 % at 2.5 % off, 2.7 % with 1 % ripple at 9 % off.
- Logic edges: crossings of the midpoint of the signal's swing, with 10 %
  hysteresis; a swing under 0.1 V counts as no edge.
- Bits sent: data at each bit centre, `start + (i + 0.5) / rate`, against the
  midpoint of its swing.
- One level: median envelope over the second half of every one that follows a
  one. A pattern without two consecutive ones is refused.
- Rise: from each rising data edge that begins a bit to the envelope first
  reaching 90 % of the one level. Fall: from each falling data edge to the
  envelope staying below 10 % of the one level. Both are searched up to one
  carrier period before the next rising data edge; the figures are the worst.
- Bits received: envelope at 80 % of each bit against half the one level.
  `bit_errors` counts bits received wrong, and also each sent one whose
  envelope never exceeds `--floor` within the bit.
- Energy per bit: VDD times the mean supply current over the bits, times the
  bit time, in pJ. The span runs from `start` to `start + bits / rate`, and
  both means are trapezoid integrals over it divided by its length. The
  current is the supply source's branch current with its sign reversed, since
  ngspice gives a source that delivers power a negative branch current. A
  mean current that is not positive is refused rather than printed.
- The definitions above hold down to 50 ns bits (20 Mb/s). With edges of about
  10 ns the decision at 80 % of a bit still falls on a settled envelope, and
  a fall that outlasts an isolated zero ends the measure with an error rather
  than a count.
- Wake-up: the release is the first falling edge of `v(pd)`. Final values are
  taken over the last 10 % of the time from the release to the end, so the run
  must end with the carrier steadily on. `wake_ns` is the first instant the
  envelope is at 90 % of its final level while the carrier, averaged over the
  20 nominal periods centred on that instant (at least 5 whole periods found),
  lies within 395-415 MHz. `start_ns` is the envelope's growth from 10 % to
  90 %. `bias_settle_ns` is the latest time at which a node, taken as its
  mean over one carrier period so that the carrier's ripple drops out, enters
  and then stays within 2 % of its final value or 5 mV, whichever is larger.
  `rise_ns` runs from the first rising data edge after the release.

Time stamps must increase strictly. The default wrdata precision is nine
digits, so a run with time steps under about 10 fs needs `set numdgt=12`
before `wrdata`.

## Carrier timing in the decks

The code search (`benches/search.spice`) and the carrier bench time the carrier in ngspice
itself. Every run starts from the awake operating point with data low, which
`benches/awake.spice` checks against the power-down clamps (VG and VPU at least 0.2 V below
VDD, NB above 0.3 V, KEY low), and DATA rises at 10 ns. That edge enables the tail, so the
oscillator starts from a real edge with the bias already settled.

`benches/timing.spice` is the measure. It times 25 periods of `v(ant)` from its rising zero
crossings after `window_start` and sets `frequency` and `timing_fault`:

| `timing_fault` | Meaning |
| --- | --- |
| 0 | 26 crossings after `window_start`, and the peak-to-peak swing of the second half of the window is at most 5 % above the first half's |
| 1 | a crossing is missing |
| 2 | the envelope still grows by more than 5 % |

Every measured name is set before its `meas`, because a failed `meas` leaves the name with
whatever it held, and the deck would then compute on with a stale time. `benches/probe.spice`
times a code from 70 ns in a 160 ns run. A fault there gives the code one run to 800 ns with
the window from 600 ns, and a second fault ends the deck with an error, so a slow start is
reported and never read as a code. The signoff benches that search list the four measures as
`may_fail`. `tests/cases/timing.sp` runs the same file on a behavioural carrier.

## Bench times

`make bench-times` (or `python3 -m liaison.bench_times FOLDER`) prints the minutes of one core
that each bench of a signoff run took, with its number of runs, from the folder of `signoff run`
(`build/signoff/liaison` unless `RUN=` names another). A deck run is timed from its
`run.log.cmd` to the last file written in its folder, and a command bench from its first file
to its last. Every run is one ngspice thread, so this equals its CPU time as long as the machine
had a core free for each run.

## Phase noise

This is an estimate, not a simulation of phase noise. ngspice has no periodic
noise analysis and its devices are silent in a transient run, so the noise
current density comes from `.noise` at the data-on operating point and the
impulse sensitivity from charge kicks in a transient run. Only white noise is
covered: the cyclostationary noise of M1 and all flicker noise are not
modelled.

`benches/pnoise.sp` writes three tables, found in `$SIGNOFF_DIR` like the
others: `pnoise_reference.txt` and `pnoise_kicked.txt` (time, `v(ant)`) from
two transient runs that keep the same steps up to the first kick, and
`pnoise_density.txt` (frequency, `inoise_spectrum`, the total noise current
density at LX in A/sqrt(Hz), single-sided). The kicked run adds charge pulses
of `--charge` into LX, each centred 25 ps after its start. The bench places
them itself, one for each 16th of the carrier cycle, and writes their start
times to `pnoise_kicks.txt` (a title line, then one time a line), which
`--kick-file` reads. Without it the kicks start at `tkick + k * tspace`.

- Carrier: frequency as for `carrier`, from `--tkick` to the end of the
  reference run. Crossings of both runs are taken at one level, the reference's
  mean over whole periods from `--tkick` on, and paired by index; the kicked
  run's phase is `-2 pi (t_kicked - t_reference) / T` with T the period, so a
  delay is negative.
- The runs must agree within 1 ps at every crossing before the first kick,
  and no pair may slip by half a period, or the runs are refused.
- Phase step of kick k: the mean phase over the crossings in its window, less
  the same mean for kick k-1, or zero for the first kick. With `--kick-file`
  the window runs from `--settle` after the kick for `--span`, and must end
  before the next kick; otherwise from `t_k + 0.5 tspace` to
  `t_k + 0.93 tspace`. In this design the phase settles with a time constant
  near 5.5 ns after a kick, as the amplitude disturbance dies away, so the
  bench reads it from 30 ns on. Each window needs 3 crossings, and the phase
  may move within it by at most 10 % of the rms step, which catches a window
  that opens too early or kick times that do not match the deck.
- Kick phase: where the kick's centre falls after the last rising reference
  crossing, as a fraction of the period times 2 pi.
- `sensitivity_rms`: the steps divided by the charge, in rad/C, sorted by
  kick phase; the rms over one cycle is the trapezoid integral of s^2 taken as
  periodic, divided by 2 pi, square root. It is Gamma_rms / q_max of the
  Hajimiri-Lee theory. Kicks that leave more than a third of the cycle
  unsampled are refused.
- `noise_current_pa`: the density interpolated at the measured carrier, which
  must lie within the table, in pA/sqrt(Hz).
- `L(df) = 10 log10(s_rms^2 i_n^2 / (2 (2 pi df)^2))` in dBc/Hz at `--offset`.
  The figure is named by the offset: `pn_1mhz_dbc`, `pn_100khz_dbc`,
  `pn_2p5mhz_dbc`.

## Envelope model

`python3 -m liaison.model_bench` is the command of the bench `model`. signoff runs it in
`$SIGNOFF_DIR` beside `header.spice` (the corner's models, temperature and `vdd`) and
`cells.spice` (the extracted macro and the coil's schematic). It runs five decks
from `benches/model/` there, one after the other, and prints one `name = number` per figure.

| Deck | What it gives the model |
| --- | --- |
| `admittance.sp` | bias points with the data at one, the mirror gate at a supply 50 mV higher, and the AC response at LX to 1 A with the data at one and at zero |
| `device.sp` | M1's drain current against its source, from a copy of the macro whose bias lines, key and tail node are brought out as ports and held at the operating points, with the tail's gate swept |
| `edges.sp` | the core current with LX held at the supply: PD release, a falling and a rising data edge |
| `envelope.sp` | the model on the keyed pattern of `pattern.spice` |
| `keyed.sp` | the transistors on the same pattern |

The parameters come out as follows.

- Tail: `i_on` and `i_keep` are the mean core currents over the 100 ns before each data edge.
  `tau_bias`, `tau_on` and `tau_off` run from the PD release and the data edges to the last
  time the current passes 63 % of its step, so that the spike that the PD edge couples into the
  core does not count. `a_kick` is the ringing that the rising edge leaves in the tank,
  `|sum dI exp(-j w t)| / (w C_T)`.
- M1: `gm_on` is the slope of the transfer curve at `i_on`, and `gm_exponent` follows it down to
  a quarter of the current. The describing function holds the mean current at `i_on`, finds the
  offset by bisection and takes the in-phase fundamental by a 4096-point Fourier sum. The model
  uses `I1 = gm a / (1 + u^p)^(1/p)` with `u = gm a / (2 Ibias)`, and `shape` is the `p` fitted
  to the describing function from 10 to 300 mV of drive.
- Core and tank: `H = v(s) / v(lx)` with the data at one gives C1 and C1 + C2 through
  `H = s C1 / (s (C1 + C2) + Gm)`. The data-zero response less the core's own term is the
  passive tank. The rest of the change from data zero to data one, beyond the exact core
  admittance `Y = s^2 C1 C2 / (s (C1 + C2) + Gm)`, is M1's own capacitance and loss, which the
  model scales with its large-signal Gm. The running point is the Gm at which the net
  conductance at LX is zero, at the frequency where the susceptance is zero. `g_passive`,
  `g_device`, `c_tank` and `match_gain` are taken there.

Figures: `pout_dbm` (model) and `pout_transistor_dbm` over the last 100 ns before the data falls,
`pout_error_db` (their difference, as a magnitude) and `pout_offset_db` (with its sign),
`rise_ns`, `fall_ns` and the same for the transistors (data edge to 90 % and to below 10 % of
the steady envelope), `carrier_transistor_mhz`, and the parameters in readable units
(`frequency_mhz` is the model's running frequency, `lx_predicted_v` the amplitude at LX that
the running point gives).

## Sweeps

`python3 -m liaison.sweeps` runs the transistor sweeps of `sweeps/sweeps.toml` with
`signoff sim --samples 0` and gathers them into `trim.csv`, `power.csv` and `load_pull.csv` under
`build/sweeps` (`--only trim,power,load_pull` picks some, `--tables-only` reads earlier runs).
The datasheet's tables are drawn from these files by `python3 -m liaison.plots`.

The antenna of every bench is the fixture's `antenna`: a resistance `rant` behind a series
reactance `xant` that holds its value at `fant` (405 MHz). The defaults, 50 ohm and 0 ohm, give
the plain 50 ohm load of the specification. The load pull runs `benches/load_pull.sp` at the
signed corners tt and fast_hot, which hold the 50 ohm reference, and at each corner named
`tt_ant_...` or `fast_hot_ant_...`, which sets `rant` or `xant` through its `params`. For each
load the deck searches the best code as the trim bench does, runs 230 ns at that code and takes
the loop gain at that code from an AC run against the passive tank with the same antenna.

| Column | Definition |
| --- | --- |
| `code` | best code of the search, carrier nearest 405 MHz |
| `f_mhz` | carrier of `v(ant)` over the last 100 ns of the run at the best code, refused if it still grows as for `carrier` |
| `pout_dbm` | fundamental of `v(antr)`, the voltage across the antenna's resistance, as `A^2 / (2 rant)` over the same window |
| `loop_gain` | loop gain at the best code, as the startup bench defines it |
| `idd_ma` | mean supply current over the 25 whole carrier periods from 130 ns |

The power is never taken at ANT, because with a reactive antenna part of the voltage there
falls across the reactance. The deck prints the resistance and the reactance at 405 MHz that it
simulated, and a row whose antenna differs from its corner's is refused.

## Trim window without the MIM overlap

Magic's sky130 rules keep the MIM layer out of plane order, so an extracted MIM carries a
capacitor between its plates beside the kit's device, for the metal4 over metal3 overlap across
its own area. In silicon the capm plate lies between the two metals and shields that area. The
signed rows keep the overlap, as signoff extracts it, and `python3 -m liaison.overlap`, the
command of the bench `trim_no_overlap`, checks the trim window without it.

It runs `layout/lone_mim.tcl` in its run folder first. The script draws lone 25 x 25 and
14 x 14 um units with the kit's generator, extracts each alone and fits
`C = a w l + e 2 (w + l)` to the capacitance between their plates (`make lone-mim` prints the
same for every MIM size of the core). Each MIM of the extracted core then gives up its share of
the parasitic capacitors between its two plate nets, in proportion to their values. A pair that
carries less than its units' share is an error, since it cannot be an extraction of those units.
The bank's dummy, with both plates on S, has nothing to give and is counted in
`shorted_mim_units`. The search deck `benches/trim.sp` then runs on `header.spice` and the
stripped netlist.

Figures: those of the trim deck (`code_best`, `f_best_mhz`, `code_margin`, `f_code0_mhz`,
`f_code15_mhz`), the carrier of every code the search probed (`f_codeN_probe_mhz`), the
capacitance taken off (`overlap_ff` in all and `overlap_NET_NET_ff` for each plate pair) and the
coefficients (`area_af_per_um2`, `edge_af_per_um`).
