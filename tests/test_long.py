import math
import re

import numpy as np
import pytest

from liaison import long
from liaison.long import LongError
from liaison.measure import MeasureError
from liaison.prbs import PERIOD, prbs10
from liaison.waveform import WaveformError

NS = 1e-9
LN10 = math.log(10)
STEP = 0.5 * NS
AMPLITUDE = 0.1


def square_record(bits, rate, step=STEP):
    """Ideal keyed envelope over exactly one period, closed by the period's first sample."""
    samples = int(round(1 / rate / step))
    amplitude = AMPLITUDE * np.repeat(bits, samples).astype(float)
    amplitude = np.append(amplitude, amplitude[0])
    return step * np.arange(amplitude.size), amplitude


def ideal_bandwidth(rate, lines=51):
    """Analytic -20 dBc bandwidth of ideal OOK with an m-sequence: lines / (N + 1) sinc^2 = 0.01."""
    low, high = 0.01, 0.99
    for _ in range(60):
        middle = 0.5 * (low + high)
        if lines / (PERIOD + 1) * np.sinc(middle) ** 2 > 0.01:
            low = middle
        else:
            high = middle
    return 2 * low * rate


def first_order(time, bits, start, period, rise_tau, fall_tau, rise_delay, fall_delay):
    """Envelope settling exponentially after each data edge, with its own delay per direction."""
    amplitude = np.zeros(time.size)
    level, since, target, tau = 0.0, 0.0, 0.0, fall_tau
    previous = 0
    edges = []
    for number, bit in enumerate(bits):
        if bit != previous:
            edges.append((start + number * period + (rise_delay if bit else fall_delay), bit))
            previous = bit
    for number, (moment, bit) in enumerate(edges):
        stop = edges[number + 1][0] if number + 1 < len(edges) else math.inf
        mask = (time >= moment) & (time < stop)
        tau = rise_tau if bit else fall_tau
        target = AMPLITUDE if bit else 0.0
        amplitude[mask] = target + (level - target) * np.exp(-(time[mask] - moment) / tau)
        if math.isfinite(stop):
            level = target + (level - target) * math.exp(-(stop - moment) / tau)
    return amplitude


def pwl_points(source):
    """(time, value) corners of the PWL source with vdd taken as 1."""
    pairs = re.findall(r"^\+ (\S+)n (\S+)$", source, re.MULTILINE)
    return [(float(time) * NS, 1.0 if value == "{vdd}" else float(value)) for time, value in pairs]


# Pattern

def test_prbs10_starts_with_the_seed_then_follows_the_recurrence():
    bits = prbs10(20)
    assert "".join(map(str, bits)) == "11111111110001110001"


def test_prbs10_has_period_1023_with_512_ones():
    bits = prbs10(2 * PERIOD)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:])
    assert bits[:PERIOD].sum() == 512

    # every nonzero 10-bit word once, so no shorter period
    words = {tuple(np.roll(bits[:PERIOD], -shift)[:10]) for shift in range(PERIOD)}
    assert len(words) == PERIOD


def test_prbs10_runs_are_those_of_an_m_sequence():
    bits = prbs10()
    runs = [len(match.group()) for match in re.finditer(r"1+|0+", "".join(map(str, bits)))]
    assert max(runs) == 10
    assert sum(1 for run in runs) == 512


def test_prbs10_refuses_a_zero_seed_and_no_bits():
    with pytest.raises(ValueError):
        prbs10(PERIOD, 0)
    with pytest.raises(ValueError):
        prbs10(0)


def test_pattern_source_sends_prefix_period_and_suffix():
    bits = prbs10()
    rate = 10e6
    points = pwl_points(long.pattern_source(bits, rate))
    times, values = zip(*points)
    assert np.all(np.diff(times) > 0)

    keyed = np.concatenate((bits[-long.PREFIX:], bits, bits[:long.SUFFIX]))
    centres = long.LEAD + (np.arange(keyed.size) + 0.5) / rate
    assert np.array_equal(np.interp(centres, times, values), keyed)
    assert np.interp(0.5 * long.LEAD, times, values) == 0


# Spectrum

@pytest.mark.parametrize("rate", [5e6, 10e6])
def test_square_keying_gives_the_analytic_bandwidth(rate):
    time, amplitude = square_record(prbs10(), rate)
    spectrum = long.keyed_spectrum(time, amplitude, 0.0, time[-1])
    occupied = long.occupied_bandwidth(spectrum, 0.05 * rate)

    assert spectrum.spacing == pytest.approx(rate / PERIOD, rel=1e-9)
    assert spectrum.carrier == pytest.approx(AMPLITUDE * 512 / PERIOD, rel=1e-9)
    assert occupied.rbw == pytest.approx(51 * rate / PERIOD, rel=1e-9)
    assert occupied.bandwidth == pytest.approx(ideal_bandwidth(rate), rel=0.03)
    assert occupied.low == pytest.approx(-occupied.high, abs=spectrum.spacing)


def test_tone_above_and_below_the_level():
    rate = 5e6
    period = PERIOD / rate
    time = np.arange(int(round(period / STEP)) + 1) * STEP
    tone = 205 * rate / PERIOD

    # A line shows over the resolution bandwidth (51 lines) around it. Sidebands at -14 dBc
    # are inside, at -26 dBc outside, where only the carrier line counts.
    spread = 50 * rate / PERIOD
    for sideband_dbc, expected in ((-14, 2 * tone + spread), (-26, spread)):
        depth = 2 * 10 ** (sideband_dbc / 20)
        amplitude = AMPLITUDE * (1 + depth * np.cos(2 * np.pi * tone * time))
        spectrum = long.keyed_spectrum(time, amplitude, 0.0, time[-1])
        occupied = long.occupied_bandwidth(spectrum, 0.05 * rate)
        assert occupied.bandwidth == pytest.approx(expected, rel=0.01)


def test_slower_edges_narrow_the_spectrum():
    rate = 10e6
    bits = prbs10()
    time, square = square_record(bits, rate)
    shaped = first_order(time, np.concatenate((bits, bits[:1])), 0.0, 1 / rate,
                         12 * NS, 12 * NS, 0.0, 0.0)
    shaped[-1] = shaped[0]
    wide = long.occupied_bandwidth(long.keyed_spectrum(time, square, 0, time[-1]), 0.05 * rate)
    narrow = long.occupied_bandwidth(long.keyed_spectrum(time, shaped, 0, time[-1]), 0.05 * rate)
    assert narrow.bandwidth < 0.95 * wide.bandwidth


def test_spectrum_refuses_a_window_that_is_not_one_period():
    time, amplitude = square_record(prbs10(), 10e6)
    with pytest.raises(MeasureError, match="not one period"):
        long.keyed_spectrum(time, amplitude, 1050 * NS, time[-1])
    with pytest.raises(MeasureError, match="whole number"):
        long.keyed_spectrum(time, amplitude, 0.0, time[-1] - 0.25 * NS)
    with pytest.raises(MeasureError, match="not inside"):
        long.keyed_spectrum(time, amplitude, 0.0, time[-1] + 100 * NS)


def test_spectrum_refuses_garbled_envelopes():
    time, amplitude = square_record(prbs10(), 10e6)
    broken = amplitude.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        long.keyed_spectrum(time, broken, 0.0, time[-1])
    with pytest.raises(MeasureError, match="zero"):
        long.keyed_spectrum(time, 0 * amplitude, 0.0, time[-1])
    with pytest.raises(MeasureError, match="increase"):
        long.keyed_spectrum(time[::-1], amplitude, 0.0, time[-1])

    spectrum = long.keyed_spectrum(time, amplitude, 0.0, time[-1])
    with pytest.raises(MeasureError, match="narrower"):
        long.occupied_bandwidth(spectrum, 2 * spectrum.spacing)


def test_bandwidth_reaching_the_edge_of_the_span_fails():
    rate = 10e6
    time, amplitude = square_record(prbs10(), rate, step=20 * NS)
    spectrum = long.keyed_spectrum(time, amplitude, 0.0, time[-1], step=20 * NS)
    with pytest.raises(MeasureError, match="edge of the analysed span"):
        long.occupied_bandwidth(spectrum, 0.05 * rate, level_dbc=-40)


# Keying

def keyed_record(rate=5e6, rise_tau=8 * NS, fall_tau=3 * NS, rise_delay=2 * NS,
                 fall_delay=1 * NS):
    bits = prbs10()
    period = 1 / rate
    keyed = np.concatenate((bits[-long.PREFIX:], bits, bits[:long.SUFFIX]))
    stop = long.LEAD + keyed.size * period
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    times, values = zip(*pwl_points(long.pattern_source(bits, rate)))
    data = 1.8 * np.interp(time, times, values)
    amplitude = first_order(time, keyed, long.LEAD, period, rise_tau, fall_tau, rise_delay,
                            fall_delay)
    return bits, time, data, amplitude, long.LEAD + long.PREFIX * period, period


def test_keying_reads_rise_and_fall_of_a_known_envelope():
    bits, time, data, amplitude, start, period = keyed_record()
    result = long.keying(time, amplitude, data, bits, start, period)
    assert result.bit_errors == 0
    assert result.one_level == pytest.approx(AMPLITUDE, rel=1e-6)

    rise, fall, edges = long.edge_timing(time, amplitude, data, result.one_level, start, period,
                                         bits.size)
    assert rise == pytest.approx(2 * NS + 8 * NS * LN10, abs=0.05 * NS)
    assert fall == pytest.approx(1 * NS + 3 * NS * LN10, abs=0.05 * NS)
    assert edges == 512


def test_keying_counts_a_lost_one_and_refuses_a_wrong_pattern():
    bits, time, data, amplitude, start, period = keyed_record(rate=10e6)
    lone = int(np.flatnonzero((bits[1:-1] == 1) & (bits[:-2] == 0) & (bits[2:] == 0))[0]) + 1
    inside = (time >= start + lone * period) & (time < start + (lone + 1) * period + 20 * NS)
    amplitude[inside] = 0.0
    result = long.keying(time, amplitude, data, bits, start, period)
    assert result.bit_errors == 1
    with pytest.raises(MeasureError, match="never reaches"):
        long.edge_timing(time, amplitude, data, result.one_level, start, period, bits.size)

    flipped = bits.copy()
    flipped[100] ^= 1
    with pytest.raises(MeasureError, match="differs from the pattern at bit 100"):
        long.keying(time, amplitude, data, flipped, start, period)


# Inputs

def test_analyse_fails_on_a_missing_or_garbled_table(tmp_path, synth):
    with pytest.raises(WaveformError, match="not found"):
        long.analyse(tmp_path, prbs10(), 5e6, 400e6)

    synth.write_table(tmp_path / "prbs.txt", [0.0, 1e-9, 2e-9], {"v(amp)": [0, 1, 2]})
    with pytest.raises(WaveformError, match="no vector"):
        long.analyse(tmp_path, prbs10(), 5e6, 400e6)

    (tmp_path / "prbs.txt").write_text(" time v(amp) v(data)\n0 0 0\n1e-9 x 0\n")
    with pytest.raises(WaveformError, match="non-numeric"):
        long.analyse(tmp_path, prbs10(), 5e6, 400e6)


def test_read_parameters(tmp_path):
    path = tmp_path / "parameters.spice"
    path.write_text(".param vdd=1.6\n.model liaison liaison_envelope\n+ i_on=0.00124\n"
                    "+ frequency=3.6772e+08\n")
    values = long.read_parameters(path)
    assert values["vdd"] == 1.6
    assert values["frequency"] == pytest.approx(367.72e6)

    path.write_text(".param vdd=1.6\n.model liaison liaison_envelope\n+ i_on=0.00124\n")
    with pytest.raises(LongError, match="frequency"):
        long.read_parameters(path)
    path.write_text(".param vdd=1.6\n+ frequency=fast\n")
    with pytest.raises(LongError):
        long.read_parameters(path)
    with pytest.raises(LongError, match="missing"):
        long.read_parameters(tmp_path / "absent.spice")


BANK = """XCAP0A PLATE0 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP1A PLATE1 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP1B PLATE1 S sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCAP2A PLATE2 S sky130_fd_pr__cap_mim_m3_1 w=28 l=14
XCAP3A PLATE3 S sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XBYPASS3 TRIM3 VSS sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
"""


def test_bit_sigmas_fall_with_the_square_root_of_area():
    sigmas = long.bit_sigmas(BANK, 0.01, 0.0)
    assert sigmas == pytest.approx([0.01 / 14, 0.01 / 14 / math.sqrt(2),
                                    0.01 / 14 / math.sqrt(2), 0.01 / 28])
    with pytest.raises(LongError):
        long.bit_sigmas(BANK.replace("XCAP3A", "* XCAP3A"), 0.01, 0.0)
    with pytest.raises(LongError):
        long.bit_sigmas(BANK.replace("PLATE2 S", "PLATE1 S"), 0.01, 0.0)


def test_mismatched_law_moves_the_codes_of_its_bit():
    # 1/f^2 linear in the code, so bit b's share is 2^b steps
    step = 1e-21
    inverse = 1 / 440e6 ** 2 + step * np.arange(16)
    law = 1 / np.sqrt(inverse)
    assert long.mismatched_law(law, np.zeros(4)) == pytest.approx(law, rel=1e-12)
    moved = long.mismatched_law(law, [0, 0, 0, 0.01])
    expected = 1 / np.sqrt(inverse + 0.01 * 8 * step * (np.arange(16) >= 8))
    assert moved == pytest.approx(expected, rel=1e-12)
    assert np.all(moved[8:] < law[8:])
    assert moved[:8] == pytest.approx(law[:8], rel=1e-12)
    with pytest.raises(LongError):
        long.mismatched_law(law[:15], np.zeros(4))
    with pytest.raises(LongError):
        long.mismatched_law(law, [0, 0, np.nan, 0])


FIXTURE = """* fixture
.include ../cells/liaison.spice
.param tramp=20n
VSUP VDD 0 dc {vdd}
VT3 T3S 0 dc {vdd*bit3}
RT3 T3S TRIM3 1k
VCALEN CAL_EN 0 0
XDUT DATA PD TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN IREF ANT LX DIV VDD 0
+ liaison
XCOIL VDD LX coil
"""


def test_fixture_parts_keep_the_surroundings_only():
    parts = long.fixture_parts(FIXTURE)
    assert parts.splitlines() == ["* fixture", ".param tramp=20n", "VSUP VDD 0 dc {vdd}",
                                  "XCOIL VDD LX coil"]
    with pytest.raises(LongError):
        long.fixture_parts(FIXTURE.replace("XDUT", "XMACRO"))


def test_macro_ports_across_continuation_lines():
    netlist = ".subckt coil A B\n.ends\n.subckt liaison DATA PD TRIM3\n+ VDD VSS\nM1 a b c d\n"
    assert long.macro_ports(netlist) == ["data", "pd", "trim3", "vdd", "vss"]
    with pytest.raises(LongError):
        long.macro_ports(netlist + netlist)


def test_search_codes_follow_the_law():
    law = 440e6 - 4e6 * np.arange(16)          # 408 MHz at code 8
    search = long.fcal_bench.Search(8e6, 6, 405)
    # 1000b is above 405 MHz, so bit 3 stays; 1100b (392) is below, so bit 2 goes
    assert long.search_codes(law, search, 1) == 0b1100
    assert long.search_codes(law, search, 2) == 0b1010
    assert long.search_codes(law, search, 4) == 0b1000
