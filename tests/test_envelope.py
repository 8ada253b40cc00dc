import math

import numpy as np
import pytest

from liaison import envelope
from liaison.measure import MeasureError
from liaison.waveform import WaveformError

NS = 1e-9
C1 = 6e-12
C2 = 8e-12
COIL = 44e-9
C_LX = 0.5e-12
G_LOSS = 3e-3
GM = 27e-3
GM_KEEP = 1e-3
MATCH = 0.12


def core_at(frequency, gm):
    return envelope.core_admittance(2 * np.pi * frequency, C1, C2, gm)


def lx_response(frequency, gm, device=0.0):
    """v(lx) for 1 A into LX: coil, capacitance, loss, core, and a device term."""
    s = 2j * np.pi * frequency
    admittance = 1 / (s * COIL) + s * C_LX + G_LOSS + core_at(frequency, gm) + device
    v_lx = 1 / admittance
    divider = s * C1 / (s * (C1 + C2) + gm)
    return v_lx, divider * v_lx, MATCH * v_lx


FREQUENCY = np.linspace(300e6, 550e6, 2001)


# Core admittance

def test_negative_conductance_is_minus_the_real_part():
    omega = 2 * np.pi * 400e6
    exact = envelope.core_admittance(omega, C1, C2, GM)
    assert envelope.negative_conductance(omega, C1, C2, GM) == pytest.approx(-exact.real)
    # w^2 C1 C2 Gm / (Gm^2 + w^2 (C1 + C2)^2), typed out
    expected = omega ** 2 * C1 * C2 * GM / (GM ** 2 + (omega * (C1 + C2)) ** 2)
    assert -exact.real == pytest.approx(expected, rel=1e-12)


def test_core_without_gm_is_the_series_capacitance():
    omega = 2 * np.pi * 400e6
    admittance = envelope.core_admittance(omega, C1, C2, 0.0)
    assert admittance.real == pytest.approx(0.0, abs=1e-15)
    assert admittance.imag == pytest.approx(omega * C1 * C2 / (C1 + C2), rel=1e-12)


# Tank from the small-signal response

def test_tank_recovers_the_capacitors_and_the_loss():
    v_lx, v_source, v_ant = lx_response(FREQUENCY, GM)
    tank = envelope.tank_from_admittance(FREQUENCY, v_lx, v_source, v_ant, GM)
    assert tank.c1 == pytest.approx(C1, rel=1e-3)
    assert tank.c2 == pytest.approx(C2, rel=1e-3)
    assert tank.g_loss == pytest.approx(G_LOSS, rel=1e-3)
    assert tank.match_gain == pytest.approx(MATCH, rel=1e-6)
    omega = 2 * np.pi * tank.frequency
    assert tank.g_negative == pytest.approx(
        envelope.negative_conductance(omega, C1, C2, GM), rel=1e-3)
    assert tank.loop_gain == pytest.approx(tank.g_negative / G_LOSS, rel=1e-3)


def test_a_wrong_gm_moves_the_capacitors():
    v_lx, v_source, v_ant = lx_response(FREQUENCY, GM)
    tank = envelope.tank_from_admittance(FREQUENCY, v_lx, v_source, v_ant, 2 * GM)
    assert abs(tank.c1 / C1 - 1) > 0.1


def test_tank_without_resonance_fails():
    v_lx, v_source, v_ant = lx_response(FREQUENCY, GM)
    band = FREQUENCY < 350e6
    with pytest.raises(MeasureError):
        envelope.tank_from_admittance(FREQUENCY[band], v_lx[band], v_source[band], v_ant[band],
                                      GM)


def test_swapped_divider_fails():
    v_lx, v_source, v_ant = lx_response(FREQUENCY, GM)
    with pytest.raises(MeasureError):
        envelope.tank_from_admittance(FREQUENCY, v_lx, np.conj(v_source), v_ant, GM)


# Large-signal running point

def test_running_point_meets_the_loss_exactly():
    device = 0.4e-3 + 1j * 2 * np.pi * FREQUENCY * 0.3e-12
    on = lx_response(FREQUENCY, GM, device)
    off = lx_response(FREQUENCY, GM_KEEP)
    large = envelope.LargeSignal(FREQUENCY, 1 / on[0], 1 / off[0], C1, C2, GM, GM_KEEP)
    running = large.running(on[2], on[0])

    # at its Gm the whole admittance, device part scaled, is zero at its frequency
    s = 2j * np.pi * running.frequency
    whole = (1 / (s * COIL) + s * C_LX + G_LOSS
             + device_at(running.frequency) * running.gm / GM
             + envelope.core_admittance(s.imag, C1, C2, running.gm))
    assert abs(whole) < 1e-3 * G_LOSS
    assert GM_KEEP < running.gm < GM
    assert running.steady.g_passive == pytest.approx(G_LOSS, rel=1e-3)
    assert running.steady.g_device == pytest.approx(0.4e-3, rel=1e-3)

    # the start is at the small-signal Gm, where the frequency is higher
    assert running.start.frequency > running.frequency
    start = large.resonance(GM)
    assert running.start.frequency == pytest.approx(start[0])
    assert running.start.g_passive == pytest.approx(G_LOSS, rel=1e-3)
    assert running.match_gain == pytest.approx(MATCH, rel=1e-6)


def device_at(frequency):
    return 0.4e-3 + 1j * 2 * np.pi * frequency * 0.3e-12


def test_a_core_that_cannot_start_fails():
    heavy = 20e-3
    on = lx_response(FREQUENCY, GM, heavy)
    off = lx_response(FREQUENCY, GM_KEEP, heavy)
    large = envelope.LargeSignal(FREQUENCY, 1 / on[0], 1 / off[0], C1, C2, GM, GM_KEEP)
    with pytest.raises(MeasureError):
        large.running(on[2], on[0])


def test_keep_alive_above_the_on_gm_fails():
    on = lx_response(FREQUENCY, GM)
    with pytest.raises(MeasureError):
        envelope.LargeSignal(FREQUENCY, 1 / on[0], 1 / on[0], C1, C2, GM, 2 * GM)


# AC tables

def test_read_ac_pairs_the_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(lx) v(lx) v(ant) v(ant)\n"
                    " 1e8 1 2 3 4\n 2e8 5 6 7 8\n 3e8 9 10 11 12\n")
    frequency, vectors = envelope.read_ac(path)
    assert frequency.tolist() == [1e8, 2e8, 3e8]
    assert vectors["v(lx)"].tolist() == [1 + 2j, 5 + 6j, 9 + 10j]
    assert vectors["v(ant)"].tolist() == [3 + 4j, 7 + 8j, 11 + 12j]


@pytest.mark.parametrize("text", [
    " frequency v(lx) v(lx) v(ant)\n 1 1 2 3\n 2 1 2 3\n 3 1 2 3\n",
    " frequency v(lx) v(ant) v(lx) v(ant)\n 1 1 2 3 4\n 2 1 2 3 4\n 3 1 2 3 4\n",
    " frequency v(lx) v(lx)\n 1 1 2\n 2 1 x\n 3 1 2\n",
    " frequency v(lx) v(lx)\n 2 1 2\n 1 1 2\n 3 1 2\n",
    " frequency v(lx) v(lx)\n 1 1 2\n",
])
def test_garbled_ac_table_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        envelope.read_ac(path)


def test_missing_ac_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        envelope.read_ac(tmp_path / "absent.txt")


# Tail edges

def tail_current(time, i_on=1.3e-3, i_keep=23e-6, tau_bias=70 * NS, tau_on=0.3 * NS,
                 tau_off=0.45 * NS, release=50 * NS, fall=700 * NS, rise=1000 * NS):
    current = np.zeros_like(time)
    woken = (time >= release) & (time < fall)
    current[woken] = i_on * (1 - np.exp(-(time[woken] - release) / tau_bias))
    before_fall = i_on * (1 - math.exp(-(fall - release) / tau_bias))
    low = (time >= fall) & (time < rise)
    current[low] = i_keep + (before_fall - i_keep) * np.exp(-(time[low] - fall) / tau_off)
    high = time >= rise
    current[high] = i_on + (i_keep - i_on) * np.exp(-(time[high] - rise) / tau_on)
    return current


def held_record(**times):
    time = np.arange(0, 1300 * NS, 0.01 * NS)
    release, fall, rise = 50 * NS, 700 * NS, 1000 * NS
    pd = np.where(time < release, 1.8, 0.0)
    data = np.where((time >= fall) & (time < rise), 0.0, 1.8)
    return time, tail_current(time, **times), pd, data


def test_edges_recover_the_time_constants():
    time, current, pd, data = held_record()
    edges = envelope.edges_from_current(time, current, pd, data, 400e6)
    assert edges.i_on == pytest.approx(1.3e-3, rel=1e-3)
    assert edges.i_keep == pytest.approx(23e-6, rel=1e-3)
    assert edges.tau_bias == pytest.approx(70 * NS, rel=0.01)
    assert edges.tau_on == pytest.approx(0.3 * NS, rel=0.05)
    assert edges.tau_off == pytest.approx(0.45 * NS, rel=0.05)


def test_a_sharp_edge_kicks_with_the_whole_step():
    time, current, pd, data = held_record(tau_on=0.01 * NS)
    edges = envelope.edges_from_current(time, current, pd, data, 400e6)
    assert edges.kick == pytest.approx(1.3e-3 - 23e-6, rel=0.02)
    slow = envelope.edges_from_current(time, tail_current(time, tau_on=2 * NS), pd, data,
                                       400e6)
    assert slow.kick < 0.3 * edges.kick


def test_a_release_spike_does_not_count_as_the_wake_up():
    time, current, pd, data = held_record()
    spike = (time > 50.1 * NS) & (time < 50.3 * NS)
    current[spike] = 1.2e-3
    edges = envelope.edges_from_current(time, current, pd, data, 400e6)
    assert edges.tau_bias == pytest.approx(70 * NS, rel=0.01)


def test_edges_without_a_data_fall_fail():
    time, current, pd, _ = held_record()
    with pytest.raises(MeasureError):
        envelope.edges_from_current(time, current, pd, np.full_like(time, 1.8), 400e6)


def test_swapped_data_edges_fail():
    time, current, pd, data = held_record()
    with pytest.raises(MeasureError):
        envelope.edges_from_current(time, current, pd, 1.8 - data, 400e6)
