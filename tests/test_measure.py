import math

import numpy as np
import pytest

from liaison import measure
from liaison.measure import MeasureError

LN10 = math.log(10)
NS = 1e-9


# Edges

def test_crossings_interpolate_both_directions(synth):
    time = synth.ragged_time(100 * NS, 0.7 * NS, seed=4, breakpoints=[10 * NS, 12 * NS, 50 * NS, 51 * NS])
    values = synth.pwl(time, [(0, 0.0), (10 * NS, 0.0), (12 * NS, 2.0), (50 * NS, 2.0), (51 * NS, 0.0)])

    rising = measure.crossings(time, values, 0.5, "rising")
    falling = measure.crossings(time, values, 1.5, "falling")

    assert rising == pytest.approx([10.5 * NS], abs=1e-15)
    assert falling == pytest.approx([50.25 * NS], abs=1e-15)


def test_hysteresis_ignores_ripple_near_the_level():
    time = np.linspace(0, 1, 2001)
    values = np.where(time < 0.5, -1.0, 1.0) + 0.05 * np.sin(2 * np.pi * 200 * time)
    values[:100] = 0.02 * np.sin(2 * np.pi * 50 * time[:100])

    plain = measure.crossings(time, values, 0.0, "rising")
    filtered = measure.crossings(time, values, 0.0, "rising", hysteresis=0.2)

    assert plain.size > 1
    assert filtered.size == 1
    assert filtered[0] == pytest.approx(0.5, abs=1e-3)


def test_logic_edges_at_half_swing(synth):
    edges = [20 * NS, 45 * NS, 70 * NS]
    corners = synth.logic_points(edges, 0, vdd=1.6)
    time = synth.ragged_time(100 * NS, 0.05 * NS, seed=5, breakpoints=[t for t, _ in corners])
    data = synth.pwl(time, corners + [(100 * NS, 1.6)])

    rising, falling = measure.logic_edges(time, data)

    assert rising == pytest.approx([20 * NS, 70 * NS], abs=1e-13)
    assert falling == pytest.approx([45 * NS], abs=1e-13)


def test_flat_logic_has_no_edge():
    with pytest.raises(MeasureError, match="no edge"):
        measure.logic_edges(np.linspace(0, 1e-6, 100), np.full(100, 1.8))


# Carrier

def test_frequency_and_amplitude_of_a_sine_on_ragged_steps(synth):
    frequency, amplitude = 401.3e6, 0.037
    time = synth.ragged_time(300 * NS, 1 / frequency / 40, seed=6)
    values = 0.2 + amplitude * np.sin(2 * np.pi * frequency * time + 0.7)

    found = measure.carrier_frequency(time, values, 200 * NS, 300 * NS)
    level = measure.fundamental_amplitude(time, values, found, 200 * NS, 300 * NS)

    assert found == pytest.approx(frequency, rel=1e-4)
    assert level == pytest.approx(amplitude, rel=5e-3)


def test_second_harmonic_does_not_bias_the_fundamental(synth):
    time = synth.ragged_time(300 * NS, 1 / synth.CARRIER / 40, seed=7)
    pure = synth.carrier_wave(time, synth.AMPLITUDE, harmonic_dbc=-300)
    distorted = synth.carrier_wave(time, synth.AMPLITUDE)
    expected = 10 * math.log10(synth.AMPLITUDE ** 2 / 100 / 1e-3)

    results = []
    for values in (pure, distorted):
        frequency = measure.carrier_frequency(time, values, 200 * NS, 300 * NS)
        amplitude = measure.fundamental_amplitude(time, values, frequency, 200 * NS, 300 * NS)
        results.append(measure.power_dbm(amplitude))
        assert frequency == pytest.approx(synth.CARRIER, rel=1e-4)

    assert expected == pytest.approx(-16.0206, abs=1e-4)
    assert results[1] == pytest.approx(expected, abs=0.05)
    assert results[1] == pytest.approx(results[0], abs=0.01)
    peak_dbm = 10 * math.log10(np.max(np.abs(distorted)) ** 2 / 100 / 1e-3)
    assert abs(peak_dbm - expected) > 0.3


def test_power_dbm():
    assert measure.power_dbm(1.0) == pytest.approx(10.0)
    assert measure.power_dbm(0.05, 50) == pytest.approx(-16.0206, abs=1e-4)
    assert measure.power_dbm(1.0, 25) == pytest.approx(10 * math.log10(20))
    with pytest.raises(MeasureError, match="no carrier"):
        measure.power_dbm(0.0)


@pytest.mark.parametrize("tau, growth", [(1e-6, math.exp(0.05)), (-1e-6, math.exp(-0.05)),
                                        (math.inf, 1.0)])
def test_envelope_growth_between_the_halves(synth, tau, growth):
    time = synth.ragged_time(300 * NS, 1 / synth.CARRIER / 40, seed=8)
    values = synth.carrier_wave(time, synth.AMPLITUDE * np.exp(time / tau))

    found = measure.envelope_growth(time, values, synth.CARRIER, 200 * NS, 300 * NS)

    assert found == pytest.approx(growth, abs=2e-3)


@pytest.mark.parametrize("percent, settled", [(4, True), (7, False)])
def test_settled_carrier_against_the_growth_limit(synth, percent, settled):
    time = synth.ragged_time(300 * NS, 1 / synth.CARRIER / 40, seed=9)
    tau = 50 * NS / math.log(1 + percent / 100)
    values = synth.carrier_wave(time, synth.AMPLITUDE * np.exp((time - 300 * NS) / tau))

    if settled:
        frequency, amplitude, growth = measure.settled_carrier(time, values, 200 * NS, 300 * NS)
        assert frequency == pytest.approx(synth.CARRIER, rel=1e-4)
        assert growth == pytest.approx(1 + percent / 100, abs=2e-3)
        mean = tau / (100 * NS) * (1 - math.exp(-100 * NS / tau))
        assert amplitude == pytest.approx(synth.AMPLITUDE * mean, rel=5e-3)
    else:
        with pytest.raises(MeasureError, match="still grows by 7.0 %"):
            measure.settled_carrier(time, values, 200 * NS, 300 * NS)


def test_constant_signal_has_no_carrier():
    time = np.linspace(0, 100 * NS, 1000)
    with pytest.raises(MeasureError, match="no carrier"):
        measure.carrier_frequency(time, np.zeros_like(time))


def test_envelope_is_the_fundamental_amplitude_and_centred(synth):
    time = synth.ragged_time(200 * NS, 1 / synth.CARRIER / 40, seed=8, breakpoints=[100 * NS])
    amplitude = np.where(time < 100 * NS, 0.01, 0.05)
    values = synth.carrier_wave(time, amplitude)
    env_time, env = measure.envelope(time, values, synth.CARRIER)

    steady = env[(env_time > 150 * NS)]
    assert np.allclose(steady, 0.05, rtol=5e-3)
    low = env[(env_time > 20 * NS) & (env_time < 90 * NS)]
    assert np.allclose(low, 0.01, rtol=5e-3)

    # A centred window puts the half-way point of a step on the step itself,
    # give or take 0.25 ns with the carrier phase at the step.
    pure = synth.carrier_wave(time, amplitude, harmonic_dbc=-300)
    env_time, env = measure.envelope(time, pure, synth.CARRIER)
    middle = measure.crossings(env_time, env, 0.03, "rising")
    assert middle == pytest.approx([100 * NS], abs=0.3 * NS)


# OOK

PATTERN = [1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0]


@pytest.mark.parametrize("rate, rise_taus, fall_taus", [
    (5e6, [6, 9, 12], [2, 3, 4]),
    (5e6, [12, 9, 6], [4, 3, 2]),
    (5e6, [2, 3, 4], [6, 9, 12]),
    (5e6, [4, 3, 2], [12, 9, 6]),
    (10e6, [3, 5, 4], [1.5, 2.5, 2]),
    (20e6, [4.5, 3, 4], [3, 2.5, 3]),
], ids=["rise-slow-last", "rise-slow-first", "fall-slow-last", "fall-slow-first", "10Mbps",
        "20Mbps"])
def test_ook_timing_known_constants(synth, rate, rise_taus, fall_taus):
    rise_taus = [tau * NS for tau in rise_taus]
    fall_taus = [tau * NS for tau in fall_taus]
    record = synth.ook_record(PATTERN, rate, rise_taus, fall_taus)
    assert len(record.rising) == 3 and len(record.falling) == 3

    result = measure.ook_timing(record.time, record.ant, record.data, record.start,
                                record.period, len(PATTERN))

    expected_rise = [3 * NS + tau * LN10 for tau in rise_taus]
    expected_fall = [3 * NS + tau * LN10 for tau in fall_taus]
    assert result.rise_edges == pytest.approx(expected_rise, abs=0.5 * NS)
    assert result.fall_edges == pytest.approx(expected_fall, abs=0.5 * NS)
    assert result.rise == pytest.approx(max(expected_rise), abs=0.5 * NS)
    assert result.fall == pytest.approx(max(expected_fall), abs=0.5 * NS)
    assert result.one_level == pytest.approx(synth.AMPLITUDE, rel=0.01)
    assert list(result.sent) == PATTERN
    assert list(result.received) == PATTERN
    assert result.bit_errors == 0


def test_ook_without_delay_ends_falls_before_the_next_edge(synth):
    taus = [4 * NS, 5 * NS, 3 * NS]
    delays = {(kind, number): 0.0 for kind in ("rise", "fall") for number in range(3)}
    record = synth.ook_record(PATTERN, 10e6, taus, taus, delays=delays)

    result = measure.ook_timing(record.time, record.ant, record.data, record.start,
                                record.period, len(PATTERN))

    assert result.fall_edges == pytest.approx([tau * LN10 for tau in taus], abs=0.5 * NS)
    assert result.rise == pytest.approx(5 * NS * LN10, abs=0.5 * NS)


@pytest.mark.parametrize("lateness, wrong", [(0.85, [4]), (0.75, [])])
def test_late_carrier_against_the_decision_instant(synth, lateness, wrong):
    bits = [1, 1, 0, 0, 1, 1, 0, 1, 0, 0]
    late = lateness * 200 * NS
    record = synth.ook_record(bits, 5e6, [6 * NS] * 3, [3 * NS] * 3,
                              delays={("rise", 1): late})

    result = measure.ook_timing(record.time, record.ant, record.data, record.start,
                                record.period, len(bits))

    # the envelope passes half the one level 4.2 ns after the carrier starts,
    # before the decision at 80 % of the bit only in the second case
    assert result.bit_errors == len(wrong)
    assert list(result.sent) == bits
    assert [index for index, (a, b) in enumerate(zip(result.sent, result.received)) if a != b] == wrong
    assert result.rise == pytest.approx(late + 6 * NS * LN10, abs=0.5 * NS)


def test_carrier_inside_a_zero_is_caught(synth):
    bits = [1, 1, 0, 0, 0, 1, 0, 0]
    record = synth.ook_record(bits, 5e6, [5 * NS] * 2, [3 * NS] * 2)
    burst = (record.time > record.start + 3.1 * record.period) & (record.time < record.start + 3.9 * record.period)
    ant = record.ant + np.where(burst, synth.carrier_wave(record.time, synth.AMPLITUDE), 0.0)

    sent = measure.sent_bits(record.time, record.data, record.start, record.period, len(bits))
    env_time, env = measure.envelope(record.time, ant, synth.CARRIER)
    level = measure.one_level(env_time, env, sent, record.start, record.period)
    received = measure.received_bits(env_time, env, level, record.start, record.period, len(bits))
    assert list(received) == [1, 1, 0, 1, 0, 1, 0, 0]
    assert measure.bit_errors(sent, received, env_time, env, record.start, record.period) == 1

    # The fall after bit 1 ends only once the burst is over; the envelope
    # window takes about 1.4 ns to fall past 10 % after a hard stop.
    result = measure.ook_timing(record.time, ant, record.data, record.start, record.period,
                                len(bits))
    assert result.bit_errors == 1
    assert result.fall == pytest.approx(1.9 * record.period + 1.4 * NS, abs=1 * NS)


def test_one_without_carrier_counts_as_error():
    env_time = np.linspace(0, 400 * NS, 4001)
    period = 100 * NS
    env = np.where(env_time < 300 * NS, 0.05, 0.0004)
    sent = np.array([1, 1, 0, 1])
    received = np.array([1, 1, 0, 1])

    assert measure.bit_errors(sent, received, env_time, env, 0.0, period, floor=1e-3) == 1
    assert measure.bit_errors(sent, received, env_time, env, 0.0, period, floor=1e-4) == 0


def test_one_level_needs_two_consecutive_ones():
    env_time = np.linspace(0, 400 * NS, 401)
    with pytest.raises(MeasureError, match="no two consecutive ones"):
        measure.one_level(env_time, np.ones_like(env_time), [1, 0, 1, 0], 0.0, 100 * NS)


def test_ook_without_carrier_or_edges(synth):
    record = synth.ook_record(PATTERN, 5e6, [5 * NS] * 3, [3 * NS] * 3)
    with pytest.raises(MeasureError, match="no carrier"):
        measure.ook_timing(record.time, 1e-6 * record.ant, record.data, record.start,
                           record.period, len(PATTERN))
    with pytest.raises(MeasureError, match="no edge"):
        measure.ook_timing(record.time, record.ant, np.zeros_like(record.data), record.start,
                           record.period, len(PATTERN))


def test_inverted_keying_is_not_measured(synth):
    record = synth.ook_record(PATTERN, 5e6, [5 * NS] * 3, [3 * NS] * 3)
    with pytest.raises(MeasureError):
        measure.ook_timing(record.time, record.ant, synth.VDD - record.data, record.start,
                           record.period, len(PATTERN))


def test_fall_longer_than_an_isolated_zero_at_20mbps_is_refused(synth):
    # The zero at bit 5 lasts 50 ns, and a fall of 3 ns plus 25 ns times ln 10 outlasts it.
    record = synth.ook_record(PATTERN, 20e6, [4 * NS] * 3, [3 * NS, 25 * NS, 3 * NS])
    with pytest.raises(MeasureError, match="does not stay below"):
        measure.ook_timing(record.time, record.ant, record.data, record.start,
                           record.period, len(PATTERN))


def test_late_one_at_20mbps_is_a_bit_error(synth):
    # The second one starts 38 ns into its 50 ns bit and is still low at the decision.
    record = synth.ook_record(PATTERN, 20e6, [4 * NS] * 3, [3 * NS] * 3,
                              delays={("rise", 1): 38 * NS})
    result = measure.ook_timing(record.time, record.ant, record.data, record.start,
                                record.period, len(PATTERN))
    assert result.bit_errors == 1
    assert result.received[4] == 0


# Supply energy

def test_time_mean_interpolates_the_ends(synth):
    time = synth.ragged_time(300 * NS, 0.7 * NS, seed=5)
    ramp = time / NS
    assert measure.time_mean(time, ramp, 100.35 * NS, 200.35 * NS) == pytest.approx(150.35)


def test_energy_per_bit_known_answer(synth):
    # 1.8 V, 1 mA for the first four bits and 0.5 mA for the last four, 10 mA outside
    start, period = 100 * NS, 50 * NS
    time = synth.ragged_time(600 * NS, 0.3 * NS, seed=6,
                             breakpoints=[start, start + 4 * period, start + 8 * period])
    current = np.select([time < start, time <= start + 4 * period, time <= start + 8 * period],
                        [-10e-3, -1e-3, -0.5e-3], -10e-3)
    supply = np.full_like(time, 1.8)

    energy = measure.energy_per_bit(time, supply, current, start, period, 8)

    assert energy == pytest.approx(1.8 * 0.75e-3 * 50e-9, rel=2e-3)
    assert energy * 1e12 == pytest.approx(67.5, rel=2e-3)


def test_energy_per_bit_refuses_a_wrong_sign_or_span(synth):
    time = synth.ragged_time(600 * NS, 0.3 * NS, seed=7)
    supply = np.full_like(time, 1.8)
    with pytest.raises(MeasureError, match="negative branch current"):
        measure.energy_per_bit(time, supply, np.full_like(time, 1e-3), 100 * NS, 50 * NS, 8)
    with pytest.raises(MeasureError, match="not a positive voltage"):
        measure.energy_per_bit(time, -supply, np.full_like(time, -1e-3), 100 * NS, 50 * NS, 8)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.energy_per_bit(time, supply, np.full_like(time, -1e-3), 100 * NS, 50 * NS, 16)


# Wake-up

RELEASE = 100 * NS
WAKE_STOP = 500 * NS


def wake_record(synth, events, frequency_step=None, data_edges=None, seed=9):
    pd_corners = [(0, synth.VDD), (RELEASE - 0.1 * NS, synth.VDD), (RELEASE + 0.1 * NS, 0.0)]
    breakpoints = [t for t, _ in pd_corners]
    data_corners = None
    if data_edges:
        data_corners = synth.logic_points(data_edges, 1)
        breakpoints += [t for t, _ in data_corners]
    time = synth.ragged_time(WAKE_STOP, 1 / synth.CARRIER / 40, seed, breakpoints)

    phase = 2 * np.pi * synth.CARRIER * time
    if frequency_step:
        step_time, early = frequency_step
        before = np.minimum(time, step_time)
        phase = 2 * np.pi * (early * before + synth.CARRIER * (time - before))
    ant = synth.carrier_wave(time, synth.amplitude_model(time, events), phase=phase)

    settle = np.clip(time - RELEASE, 0, None)
    nodes = {"v(vg)": 0.6 * (1 - np.exp(-settle / (12 * NS))),
             "v(nb)": 1.2 + 0.6 * np.exp(-settle / (5 * NS))}
    data = None
    if data_corners:
        data = synth.pwl(time, data_corners + [(WAKE_STOP, data_corners[-1][1])])
    return time, ant, synth.pwl(time, pd_corners), nodes, data


def test_wake_known_delays(synth):
    events = [(RELEASE + 15 * NS, synth.AMPLITUDE, 8 * NS)]
    time, ant, pd, nodes, _ = wake_record(synth, events)

    result = measure.wake_timing(time, ant, pd, nodes)

    assert result.release == pytest.approx(RELEASE, abs=1e-13)
    assert result.wake == pytest.approx(15 * NS + 8 * NS * LN10, abs=0.4 * NS)
    assert result.start == pytest.approx(8 * NS * math.log(9), abs=0.4 * NS)
    assert result.bias_settle == pytest.approx(12 * NS * math.log(50), abs=0.1 * NS)
    assert result.final_level == pytest.approx(synth.AMPLITUDE, rel=0.01)
    assert result.rise is None


def test_wake_waits_for_the_carrier_to_enter_the_band(synth):
    events = [(RELEASE + 15 * NS, synth.AMPLITUDE, 8 * NS)]
    step = RELEASE + 60 * NS
    time, ant, pd, nodes, _ = wake_record(synth, events, frequency_step=(step, 370e6))

    result = measure.wake_timing(time, ant, pd, nodes)

    # 20 periods centred on the instant must average 395 MHz: 10.6 ns past the step
    assert result.wake == pytest.approx(60 * NS + 10.6 * NS, abs=2.5 * NS)

    # The envelope is taken at 405 MHz, so a carrier 9 % off loses some accuracy.
    assert result.start == pytest.approx(8 * NS * math.log(9), abs=1.5 * NS)


def test_wake_rise_after_a_later_data_edge(synth):
    events = [(RELEASE + 15 * NS, synth.AMPLITUDE, 8 * NS),
              (300 * NS + 2 * NS, 0.0, 3 * NS),
              (350 * NS + 2 * NS, synth.AMPLITUDE, 6 * NS)]
    time, ant, pd, nodes, data = wake_record(synth, events, data_edges=[300 * NS, 350 * NS])

    result = measure.wake_timing(time, ant, pd, nodes, data)

    assert result.rise == pytest.approx(2 * NS + 6 * NS * LN10, abs=0.5 * NS)
    assert result.wake == pytest.approx(15 * NS + 8 * NS * LN10, abs=0.4 * NS)


def test_wake_failures(synth):
    events = [(RELEASE + 15 * NS, synth.AMPLITUDE, 8 * NS)]
    time, ant, pd, nodes, _ = wake_record(synth, events)

    with pytest.raises(MeasureError, match="no edge"):
        measure.wake_timing(time, ant, np.zeros_like(pd), nodes)
    with pytest.raises(MeasureError, match="already above 10 %"):
        measure.wake_timing(time, synth.carrier_wave(time, synth.AMPLITUDE), pd, nodes)
    with pytest.raises(MeasureError, match="nothing settles"):
        measure.wake_timing(time, ant, pd, {"v(vdd)": np.full_like(time, 1.8)})
    with pytest.raises(MeasureError, match="no carrier"):
        measure.wake_timing(time, 1e-6 * ant, pd, nodes)


def test_wake_settle_ignores_carrier_ripple_on_a_node(synth):
    events = [(RELEASE + 15 * NS, synth.AMPLITUDE, 8 * NS)]
    time, ant, pd, nodes, _ = wake_record(synth, events)
    ripple = 0.03 * np.sin(2 * np.pi * synth.CARRIER * time) * (time > RELEASE + 15 * NS)
    nodes["v(vg)"] = nodes["v(vg)"] + ripple

    result = measure.wake_timing(time, ant, pd, nodes)

    # 30 mV of ripple against a 12 mV band: the raw node would never settle
    assert result.bias_settle == pytest.approx(12 * NS * math.log(50), abs=0.2 * NS)


def test_period_mean_nulls_the_carrier_and_keeps_a_step(synth):
    time = synth.ragged_time(100 * NS, 0.05 * NS, seed=11, breakpoints=[50 * NS])
    step = np.where(time >= 50 * NS, 0.4, 0.1)
    values = step + 0.2 * np.sin(2 * np.pi * synth.CARRIER * time)

    centres, means = measure.period_mean(time, values, synth.CARRIER)

    flat = (np.abs(centres - 50 * NS) > 2 / synth.CARRIER)
    assert np.max(np.abs(means[flat] - np.where(centres[flat] >= 50 * NS, 0.4, 0.1))) < 0.01
    half = centres[np.argmax(means >= 0.25)]
    assert half == pytest.approx(50 * NS, abs=0.1 / synth.CARRIER)
    with pytest.raises(MeasureError, match="shorter than one carrier period"):
        measure.period_mean(time[:5], values[:5], synth.CARRIER)


def test_settle_time_waits_for_the_last_excursion(synth):
    release = 10 * NS
    corners = [(0, 0.0), (release, 0.0), (release + 5 * NS, 0.6), (80 * NS, 0.6),
               (81 * NS, 0.65), (85 * NS, 0.65), (86 * NS, 0.6), (200 * NS, 0.6)]
    time = synth.ragged_time(200 * NS, 0.3 * NS, seed=10, breakpoints=[t for t, _ in corners])
    values = synth.pwl(time, corners)

    settled = measure.settle_time(time, values, release, 180 * NS)

    # tolerance 12 mV about 0.6 V: the bump returns through 0.612 V at 85.76 ns
    assert settled == pytest.approx(85.76 * NS - release, abs=1e-12)
