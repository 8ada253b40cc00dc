import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from liaison.__main__ import main
from tests.cli_helpers import figures, run

NS = 1e-9
LN10 = math.log(10)
ROOT = Path(__file__).resolve().parents[1]


def carrier_table(synth, path, stop=300 * NS):
    time = synth.ragged_time(stop, 1 / synth.CARRIER / 40, seed=11)
    return synth.write_table(path, time, {"v(ant)": synth.carrier_wave(time, synth.AMPLITUDE),
                                          "v(vg)": np.full_like(time, 0.6)})


def supply_current(record, bits):
    """Branch current of the supply: 0.75 mA delivered over the bits, 5 mA outside them."""
    inside = (record.time >= record.start) & (record.time <= record.start + len(bits) * record.period)
    return np.where(inside, -0.75e-3, -5e-3)


def ook_table(synth, path, bits, **options):
    record = synth.ook_record(bits, 5e6, [6 * NS] * 4, [3 * NS] * 4, **options)
    synth.write_table(path, record.time, {"v(ant)": record.ant, "v(data_in)": record.data,
                                          "v(vdd)": np.full_like(record.time, 1.8),
                                          "i(vsup)": supply_current(record, bits)})
    return record


def test_carrier(run_dir, synth, capsys):
    carrier_table(synth, run_dir / "carrier.txt")

    code, out, err = run(["carrier"], capsys)

    assert code == 0, err
    values = figures(out)
    assert list(values) == ["pout_dbm", "f_mhz", "growth"]
    assert values["pout_dbm"] == pytest.approx(-16.0206, abs=0.05)
    assert values["f_mhz"] == pytest.approx(405.0, abs=0.05)
    assert values["growth"] == pytest.approx(1.0, abs=0.002)


def test_growing_carrier_is_refused(run_dir, synth, capsys):
    time = synth.ragged_time(300 * NS, 1 / synth.CARRIER / 40, seed=12)
    amplitude = synth.AMPLITUDE * np.exp((time - 300 * NS) / (500 * NS))
    synth.write_table(run_dir / "carrier.txt", time,
                      {"v(ant)": synth.carrier_wave(time, amplitude)})

    code, out, err = run(["carrier"], capsys)

    assert code == 1
    assert out == ""
    assert "still grows by 10.5 %" in err


def test_ook_with_a_planted_error(run_dir, synth, capsys):
    bits = [1, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0]
    ook_table(synth, run_dir / "ook.txt", bits, delays={("rise", 1): 170 * NS})

    code, out, err = run(["ook", "--rate", "5e6", "--start", "100e-9", "--bits", "12",
                          "--data", "v(data_in)"], capsys)

    assert code == 0, err
    values = figures(out)
    assert list(values) == ["rise_ns", "fall_ns", "bit_errors", "energy_pj"]
    assert values["rise_ns"] == pytest.approx(170 + 6 * LN10, abs=0.5)
    assert values["fall_ns"] == pytest.approx(3 + 3 * LN10, abs=0.5)
    assert re.search(r"^bit_errors = 1$", out, re.M)


def test_ook_clean_pattern_from_explicit_file(tmp_path, synth, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    bits = [1, 1, 0, 1, 0, 0, 1, 1, 0, 0]
    path = tmp_path / "keyed.txt"
    ook_table(synth, path, bits)

    code, out, err = run(["ook", "--file", str(path), "--rate", "5e6", "--start", "100e-9",
                          "--data", "data_in"], capsys)

    assert code == 0, err
    values = figures(out)
    assert values["rise_ns"] == pytest.approx(3 + 6 * LN10, abs=0.5)
    assert values["bit_errors"] == 0

    # Without --bits the 200 ns tail is an eleventh bit, at 5 mA.
    assert values["energy_pj"] == pytest.approx(1.8 * (10 * 0.75 + 5) / 11 * 200, rel=1e-3)


@pytest.mark.parametrize("rate, energy_pj", [(5e6, 270.0), (20e6, 67.5)])
def test_ook_energy_per_bit_follows_the_bit_time(run_dir, synth, capsys, rate, energy_pj):
    bits = [1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    record = synth.ook_record(bits, rate, [3 * NS] * 5, [2 * NS] * 5)
    synth.write_table(run_dir / "keying.txt", record.time, {
        "v(ant)": record.ant, "v(data)": record.data, "v(vdd)": np.full_like(record.time, 1.8),
        "i(vsup)": supply_current(record, bits)})

    code, out, err = run(["ook", "--file", "keying.txt", "--rate", str(rate),
                          "--start", "100e-9", "--bits", "16"], capsys)

    assert code == 0, err
    assert figures(out)["bit_errors"] == 0
    assert figures(out)["energy_pj"] == pytest.approx(energy_pj, rel=1e-3)


def test_wake_with_data_edge(run_dir, synth, capsys):
    release, stop = 100 * NS, 500 * NS
    pd_corners = [(0, 1.8), (release - 0.1 * NS, 1.8), (release + 0.1 * NS, 0.0)]
    data_corners = synth.logic_points([300 * NS, 350 * NS], 1)
    time = synth.ragged_time(stop, 1 / synth.CARRIER / 40, seed=12,
                             breakpoints=[t for t, _ in pd_corners + data_corners])
    events = [(release + 15 * NS, synth.AMPLITUDE, 8 * NS), (302 * NS, 0.0, 3 * NS),
              (352 * NS, synth.AMPLITUDE, 6 * NS)]
    settle = np.clip(time - release, 0, None)
    synth.write_table(run_dir / "wake.txt", time, {
        "v(ant)": synth.carrier_wave(time, synth.amplitude_model(time, events)),
        "v(pd)": synth.pwl(time, pd_corners),
        "v(data)": synth.pwl(time, data_corners + [(stop, 1.8)]),
        "v(vg)": 0.6 * (1 - np.exp(-settle / (12 * NS))),
        "v(nb)": 1.2 + 0.6 * np.exp(-settle / (5 * NS)),
    })

    code, out, err = run(["wake", "--nodes", "v(vg),v(nb)", "--data-edge"], capsys)

    assert code == 0, err
    values = figures(out)
    assert list(values) == ["wake_ns", "bias_settle_ns", "start_ns", "rise_ns"]
    assert values["wake_ns"] == pytest.approx(15 + 8 * LN10, abs=0.6)
    assert values["bias_settle_ns"] == pytest.approx(12 * math.log(50), abs=0.1)
    assert values["start_ns"] == pytest.approx(8 * math.log(9), abs=0.6)
    assert values["rise_ns"] == pytest.approx(2 + 6 * LN10, abs=0.5)

    code, out, err = run(["wake", "--nodes", "v(nb)"], capsys)
    assert code == 0, err
    assert list(figures(out)) == ["wake_ns", "bias_settle_ns", "start_ns"]
    assert figures(out)["bias_settle_ns"] == pytest.approx(5 * math.log(25), abs=0.1)

    code, out, err = run(["wake", "--nodes", "v(nb)", "--data-edge", "--prefix", "late_"], capsys)
    assert code == 0, err
    assert list(figures(out)) == ["late_wake_ns", "late_bias_settle_ns", "late_start_ns",
                                  "late_rise_ns"]
    assert figures(out)["late_rise_ns"] == pytest.approx(2 + 6 * LN10, abs=0.5)


OOK = ["ook", "--rate", "5e6", "--start", "100e-9", "--data", "v(data_in)"]


def garble_current(record, path):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[-1] = "nan-"
    lines[middle] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def reverse_current(record, path, synth):
    synth.write_table(path, record.time, {"v(ant)": record.ant, "v(data_in)": record.data,
                                          "v(vdd)": np.full_like(record.time, 1.8),
                                          "i(vsup)": 0.75e-3 * np.ones_like(record.time)})


def write_good_ook(directory, synth):
    return ook_table(synth, directory / "ook.txt", [1, 1, 0, 0, 1, 0, 1, 0])


@pytest.mark.parametrize("prepare, argv, message", [
    (None, OOK, r"ook\.txt: file not found"),
    (lambda d, s: (d / "ook.txt").write_text(""), OOK, "file is empty"),
    (lambda d, s: (d / "ook.txt").write_text(" time v(ant) v(data_in)\n 0 0 0\n 1e-9 x 0\n 2e-9 0 0\n"),
     OOK, "non-numeric value 'x'"),
    (lambda d, s: (d / "ook.txt").write_text(" time v(ant) v(data_in)\n 0 0 0\n 1e-9 0\n 2e-9 0 0\n"),
     OOK, "2 values, the header names 3"),
    (lambda d, s: (d / "ook.txt").write_text(" time v(ant) v(data_in)\n 0 0 0\n 2e-9 0 0\n 1e-9 0 0\n"),
     OOK, "does not increase"),
    (write_good_ook, OOK[:-2], r"no vector 'v\(data\)'"),
    (write_good_ook, OOK + ["--ant", "v(out)"], r"no vector 'v\(out\)'"),
    (lambda d, s: s.write_table(d / "ook.txt", np.linspace(0, 2e-6, 5000),
                                {"v(ant)": np.sin(2 * np.pi * 405e6 * np.linspace(0, 2e-6, 5000)),
                                 "v(data_in)": np.zeros(5000)}),
     OOK, "no edge"),
    (lambda d, s: s.write_table(d / "ook.txt", np.linspace(0, 2e-6, 5000),
                                {"v(ant)": np.zeros(5000),
                                 "v(data_in)": 1.8 * (np.linspace(0, 2e-6, 5000) % 4e-7 > 2e-7)}),
     OOK, "no carrier"),
    (lambda d, s: carrier_table(s, d / "carrier.txt", stop=80 * NS), ["carrier"],
     "shorter than the 100.000 ns window"),
    (lambda d, s: carrier_table(s, d / "carrier.txt"), ["wake", "--nodes", "v(vg)", "--file", "carrier.txt"],
     r"no vector 'v\(pd\)'"),
    (write_good_ook, OOK + ["--current", "i(vbat)"], r"no vector 'i\(vbat\)'"),
    (write_good_ook, OOK + ["--supply", "v(vdd_core)"], r"no vector 'v\(vdd_core\)'"),
    (lambda d, s: garble_current(write_good_ook(d, s), d / "ook.txt"), OOK,
     "non-numeric value 'nan-'"),
    (lambda d, s: reverse_current(write_good_ook(d, s), d / "ook.txt", s), OOK,
     "negative branch current"),
], ids=["missing", "empty", "garbled", "ragged", "unordered", "no-data-column", "no-ant-column",
        "no-edge", "no-carrier", "short-window", "no-pd", "no-current-column",
        "no-supply-column", "garbled-current", "current-sign"])
def test_errors_exit_nonzero_with_a_reason(run_dir, synth, capsys, prepare, argv, message):
    if prepare:
        prepare(run_dir, synth)

    code, out, err = run(argv, capsys)

    assert code != 0
    assert out == ""
    assert err.startswith(f"liaison {argv[0]}: error: ")
    assert re.search(message, err), err


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(["carrier"], capsys)
    assert code != 0 and out == ""
    assert "SIGNOFF_DIR is not set" in err


def test_missing_required_option_is_a_usage_error(run_dir, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["ook"])
    assert stop.value.code == 2
    assert "--rate" in capsys.readouterr().err


def test_module_entry_point(run_dir, synth):
    carrier_table(synth, run_dir / "carrier.txt")
    done = subprocess.run([sys.executable, "-m", "liaison", "carrier", "--window", "50e-9"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["f_mhz"] == pytest.approx(405.0, abs=0.05)

    (run_dir / "carrier.txt").write_text("")
    done = subprocess.run([sys.executable, "-m", "liaison", "carrier"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "file is empty" in done.stderr
