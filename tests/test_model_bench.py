import numpy as np
import pytest

from liaison import model_bench
from liaison.describing import DescribingError
from liaison.model_bench import BenchError
from liaison.waveform import WaveformError

LOG = """Circuit: Liaison model
vg_operating = 1.15795
nb_operating = 0.766931
Note: no compatibility mode selected
"""


def test_echoed_reads_each_value_once():
    values = model_bench.echoed(LOG, ["vg_operating", "nb_operating"])
    assert values == {"vg_operating": 1.15795, "nb_operating": 0.766931}


@pytest.mark.parametrize("log", [LOG.replace("nb_operating = 0.766931\n", ""),
                                 LOG + "nb_operating = 0.8\n",
                                 LOG.replace("0.766931", "nan"),
                                 LOG.replace("0.766931", "0.7x")])
def test_echoed_refuses_a_missing_repeated_or_bad_value(log):
    with pytest.raises((BenchError, ValueError)):
        model_bench.echoed(log, ["vg_operating", "nb_operating"])


def sweep_table(path, gate, source, drain):
    rows = [" v-sweep v(s) drain v(nb)"]
    rows += [f" {g:.6e} {s:.6e} {d:.6e} {g:.6e}" for g, s, d in zip(gate, source, drain)]
    path.write_text("\n".join(rows) + "\n")


def test_transfer_curve_keeps_the_rising_part(tmp_path):
    gate = np.linspace(0.25, 3.0, 56)
    drain = 1e-3 * np.maximum(gate - 0.4, 0) ** 2 + 1e-12
    source = 1.2 - 0.3 * np.sqrt(drain / 1e-3)
    drain[-3:] = drain[-4]           # current stops rising at the top of the sweep
    sweep_table(tmp_path / "device.txt", gate, source, drain)
    curve, kept_gate, kept_current = model_bench.transfer_curve(tmp_path / "device.txt")
    assert np.all(np.diff(kept_current) > 0)
    assert kept_gate[-1] == pytest.approx(gate[-4])
    assert np.all(kept_current > 1e-9)
    assert curve.current[0] == pytest.approx(drain[-4])


def test_transfer_curve_of_a_dead_device_fails(tmp_path):
    gate = np.linspace(0.25, 3.0, 20)
    sweep_table(tmp_path / "device.txt", gate, np.full(20, 1.0), np.full(20, 1e-12))
    with pytest.raises(DescribingError):
        model_bench.transfer_curve(tmp_path / "device.txt")


def test_transfer_curve_needs_the_sweep_table(tmp_path):
    (tmp_path / "device.txt").write_text(" time v(s) drain v(nb)\n 0 1 1e-3 0.5\n 1 0.9 2e-3 0.6\n")
    with pytest.raises(WaveformError):
        model_bench.transfer_curve(tmp_path / "device.txt")
    with pytest.raises(WaveformError):
        model_bench.transfer_curve(tmp_path / "absent.txt")


def test_pattern_times_come_from_the_deck():
    times = model_bench.pattern()
    assert times["key_on"] < times["key_off"] < times["key_stop"]
    assert times["key_off"] - times["key_on"] >= 200e-9


def test_the_bench_refuses_to_run_outside_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model_bench.main() == 1
    assert "cells.spice" in capsys.readouterr().err


MACRO = """* extracted
.subckt liaison DATA PD
+ VDD VSS
X0 vg nb xcore_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 vpu key DATA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 vg VSS 1f
.ends liaison
.subckt coil VDD LX
LCOIL VDD LX 45n
.ends coil
"""


def test_open_macro_brings_inner_nets_out():
    opened = model_bench.open_macro(MACRO).splitlines()
    assert opened[0] == ".subckt liaison_opened data pd vdd vss vg nb vpu key xcore_s"
    assert opened[1].startswith("X0 vg nb xcore_s")
    assert opened[-1] == ".ends liaison_opened"
    assert len(opened) == 5


def test_open_macro_without_a_net_fails():
    with pytest.raises(model_bench.BenchError, match="no net vpu"):
        model_bench.open_macro(MACRO.replace("X1 vpu", "X1 vp2"))


def test_open_macro_with_two_macros_fails():
    with pytest.raises(model_bench.BenchError, match="2 times"):
        model_bench.open_macro(MACRO + MACRO)


def ac_table(path, resonance):
    """Impedance at LX of a parallel tank with 2 mS of loss, resonant at the given frequency."""
    frequency = np.linspace(300e6, 550e6, 251)
    omega, centre = 2 * np.pi * frequency, 2 * np.pi * resonance
    capacitance = 4e-12
    impedance = 1 / (2e-3 + 1j * capacitance * (omega - centre ** 2 / omega))
    rows = [" frequency v(lx) v(lx)"]
    rows += [f" {f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequency, impedance)]
    path.write_text("\n".join(rows) + "\n")


def test_resonance_of_a_known_tank(tmp_path):
    ac_table(tmp_path / "law_3.txt", 412.3e6)
    assert model_bench.resonance(tmp_path / "law_3.txt") == pytest.approx(412.3e6, abs=0.05e6)


def test_resonance_needs_the_table(tmp_path):
    with pytest.raises(WaveformError):
        model_bench.resonance(tmp_path / "law_0.txt")
    (tmp_path / "law_0.txt").write_text(" frequency v(lx) v(lx)\n 3e8 1 x\n")
    with pytest.raises(WaveformError):
        model_bench.resonance(tmp_path / "law_0.txt")


def test_law_shift_holds_the_scale_code():
    small = np.linspace(480e6, 390e6, 16)
    law = model_bench.Law(small, 7, 392e6, 1 / 392e6 ** 2 - 1 / small[7] ** 2)
    assert law.carriers[7] == pytest.approx(392e6)
    # the shift lowers every code, and more where the carrier is higher
    shift = small - law.carriers
    assert np.all(shift > 0) and shift[0] > shift[15]
    assert law.parameters()["carrier7"] == pytest.approx(392e6)
