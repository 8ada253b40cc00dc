import math
import re

import numpy as np
import pytest

from liaison import phase_noise
from liaison.__main__ import main
from tests.cli_helpers import figures, run
from liaison.measure import MeasureError
from liaison.waveform import WaveformError

NS = 1e-9
CARRIER = 405e6
AMPLITUDE = 0.05
TKICK = 400 * NS
TSPACE = 30.15 * NS
CHARGE = 20e-15
KICK_CENTRE = 25e-12
SWING = 0.02
OFFSET = -0.005


# Synthetic runs

def carrier_phase(time, frequency=CARRIER):
    return 2 * np.pi * frequency * time


def step_of(theta):
    return SWING * np.sin(theta) + OFFSET


def kicked_phase(time, tkick, tspace, count, frequency=CARRIER, settle=2 * NS):
    """Phase added by the kicks: each step overshoots twice its size and settles."""
    centres = tkick + tspace * np.arange(count) + KICK_CENTRE
    theta = np.mod(carrier_phase(centres, frequency), 2 * np.pi)
    steps = step_of(theta)
    added = np.zeros_like(time)
    for centre, step in zip(centres, steps):
        after = time >= centre
        added[after] += step * (1 + 2 * np.exp(-(time[after] - centre) / settle))
    return added, theta, steps


def kicked_runs(synth, tkick=TKICK, tspace=TSPACE, count=16, stop=900 * NS,
                frequency=CARRIER, lag=0.0):
    """Reference and kicked records sharing their steps up to the first kick."""
    step = 1 / frequency / 100
    reference_time = synth.ragged_time(stop, step, seed=21)
    later = synth.ragged_time(stop, step, seed=22)
    kicked_time = np.concatenate((reference_time[reference_time < tkick], later[later >= tkick]))
    reference = AMPLITUDE * np.sin(carrier_phase(reference_time, frequency))
    added, theta, steps = kicked_phase(kicked_time, tkick, tspace, count, frequency)
    kicked = AMPLITUDE * np.sin(carrier_phase(kicked_time - lag, frequency) + added)
    return reference_time, reference, kicked_time, kicked, theta, steps


def kick_layout(tkick, tspace, count):
    starts = phase_noise.kick_starts(tkick, tspace, count)
    return starts, phase_noise.late_windows(starts, tspace)


def write_runs(directory, synth, **options):
    reference_time, reference, kicked_time, kicked, theta, steps = kicked_runs(synth, **options)
    synth.write_table(directory / "pnoise_reference.txt", reference_time, {"v(ant)": reference})
    synth.write_table(directory / "pnoise_kicked.txt", kicked_time, {"v(ant)": kicked})
    return theta, steps


def write_density(directory, points=((400e6, 30e-12), (410e6, 20e-12))):
    lines = [" frequency       inoise_spectrum"]
    lines += [f" {frequency:.8e}  {density:.8e} " for frequency, density in points]
    path = directory / "pnoise_density.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# Kick steps and sensitivity

def test_steps_phases_and_rms_of_known_kicks(synth):
    reference_time, reference, kicked_time, kicked, theta, steps = kicked_runs(synth)

    result = phase_noise.phase_noise(reference_time, reference, kicked_time, kicked,
                                     np.array([400e6, 410e6]), np.array([30e-12, 20e-12]),
                                     *kick_layout(TKICK, TSPACE, 16), CHARGE, 1e6)

    assert result.frequency == pytest.approx(CARRIER, rel=1e-5)
    assert result.theta == pytest.approx(theta, abs=2e-3)
    assert result.steps == pytest.approx(steps, abs=1e-4)
    assert np.sign(result.steps).tolist() == np.sign(steps).tolist()
    exact = math.sqrt(OFFSET ** 2 + SWING ** 2 / 2) / CHARGE
    assert result.sensitivity_rms == pytest.approx(exact, rel=0.03)
    assert result.noise_current == pytest.approx(25e-12, rel=1e-4)


def test_kick_schedule_follows_the_options(synth):
    tkick, tspace = 250 * NS, 20.07 * NS
    reference_time, reference, kicked_time, kicked, theta, steps = kicked_runs(
        synth, tkick=tkick, tspace=tspace, count=12, stop=520 * NS)

    result = phase_noise.phase_noise(reference_time, reference, kicked_time, kicked,
                                     np.array([400e6, 410e6]), np.array([1e-12, 1e-12]),
                                     *kick_layout(tkick, tspace, 12), CHARGE, 1e6)

    assert result.steps == pytest.approx(steps, abs=1e-4)
    assert result.theta == pytest.approx(theta, abs=2e-3)


def test_late_windows_scale_with_the_spacing():
    windows = phase_noise.late_windows(phase_noise.kick_starts(TKICK, TSPACE, 3), TSPACE)
    assert windows[:, 0] == pytest.approx(TKICK + TSPACE * np.array([0.5, 1.5, 2.5]))
    assert windows[:, 1] == pytest.approx(TKICK + TSPACE * np.array([0.93, 1.93, 2.93]))


def test_delay_is_a_negative_phase():
    reference = np.array([1.0, 2.0, 3.0]) * NS
    phase = phase_noise.phase_shift(reference, reference + [0, 0.01 * NS, -0.02 * NS], NS)
    assert phase == pytest.approx([0, -2 * math.pi * 0.01, 2 * math.pi * 0.02])


def test_rms_sensitivity_is_periodic_and_order_free():
    theta = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    shuffled = np.random.default_rng(5).permutation(theta.size)

    assert phase_noise.rms_sensitivity(theta[shuffled], np.full(64, -3.0)) == pytest.approx(3.0)
    assert phase_noise.rms_sensitivity(theta[shuffled], np.sin(theta[shuffled])) == \
        pytest.approx(math.sqrt(0.5), rel=1e-3)
    assert phase_noise.rms_sensitivity(theta + 7 * math.pi, 2 + np.cos(theta)) == \
        pytest.approx(math.sqrt(4.5), rel=1e-3)


def test_rms_sensitivity_refuses_a_gap_in_the_cycle():
    with pytest.raises(MeasureError, match="180 degrees of the carrier cycle unsampled"):
        phase_noise.rms_sensitivity([0.0, math.pi / 2, math.pi], [1.0, 1.0, 1.0])


# Phase noise from a density

def test_phase_noise_level_offset_slope_and_factor_two():
    # (1e10 * 1e-11)^2 / (2 * (2 pi 1e6)^2) = 1.26651e-16
    assert phase_noise.phase_noise_dbc(1e10, 1e-11, 1e6) == pytest.approx(-158.9740, abs=1e-3)
    assert phase_noise.phase_noise_dbc(1e10, 1e-11, 1e7) == pytest.approx(-178.9740, abs=1e-3)
    assert phase_noise.phase_noise_dbc(1e10, 2e-11, 1e6) == pytest.approx(-152.9534, abs=1e-3)
    assert phase_noise.phase_noise_dbc(2e10, 1e-11, 1e5) == pytest.approx(-132.9534, abs=1e-3)


def test_density_is_interpolated_inside_the_table_only():
    frequency, density = np.array([400e6, 405e6, 410e6]), np.array([30e-12, 26e-12, 20e-12])
    assert phase_noise.density_at(frequency, density, 407.5e6) == pytest.approx(23e-12)
    assert phase_noise.density_at(frequency, density, 400e6) == pytest.approx(30e-12)
    with pytest.raises(MeasureError, match="outside the noise density table"):
        phase_noise.density_at(frequency, density, 411e6)


@pytest.mark.parametrize("offset, name", [
    (1e6, "pn_1mhz_dbc"), (100e3, "pn_100khz_dbc"), (2.5e6, "pn_2p5mhz_dbc"),
    (10e6, "pn_10mhz_dbc"), (1e9, "pn_1ghz_dbc"), (500.0, "pn_500hz_dbc")])
def test_offset_names(offset, name):
    assert phase_noise.offset_name(offset) == name


def test_reads_density_table(tmp_path):
    frequency, density = phase_noise.read_density(write_density(tmp_path))
    assert frequency.tolist() == [400e6, 410e6]
    assert density.tolist() == [30e-12, 20e-12]


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    (" time inoise_spectrum\n 0 1e-11\n 1 1e-11\n", "first column is 'time'"),
    (" frequency onoise_spectrum\n 4e8 1e-8\n 4.1e8 1e-8\n", "no vector 'inoise_spectrum'"),
    (" frequency inoise_spectrum\n 4e8 1e-11\n", "1 data row"),
    (" frequency inoise_spectrum\n 4e8 1e-11\n 4.1e8 x\n", r":3: non-numeric value 'x'"),
    (" frequency inoise_spectrum\n 4e8 1e-11\n 4.1e8\n", r":3: 1 values"),
    (" frequency inoise_spectrum\n 4e8 1e-11\n 4.1e8 nan\n", r":3: value is not finite"),
    (" frequency inoise_spectrum\n 4e8 1e-11\n 4.1e8 0\n", r":3: density 0 is not positive"),
    (" frequency inoise_spectrum\n 4.1e8 1e-11\n 4e8 1e-11\n", r":3: frequency does not increase"),
])
def test_malformed_density_tables_are_rejected(tmp_path, text, message):
    path = tmp_path / "pnoise_density.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        phase_noise.read_density(path)


# Command line

def test_pnoise_command(run_dir, synth, capsys):
    write_runs(run_dir, synth)
    write_density(run_dir)

    code, out, err = run(["pnoise"], capsys)

    assert code == 0, err
    values = figures(out)
    assert list(values) == ["pn_1mhz_dbc", "sensitivity_rms", "noise_current_pa",
                            "kick_count", "f_mhz"]
    rms = math.sqrt(OFFSET ** 2 + SWING ** 2 / 2) / CHARGE
    expected = 10 * math.log10(rms ** 2 * 25e-12 ** 2 / (2 * (2 * math.pi * 1e6) ** 2))
    assert values["pn_1mhz_dbc"] == pytest.approx(expected, abs=0.25)
    assert values["sensitivity_rms"] == pytest.approx(rms, rel=0.03)
    assert values["noise_current_pa"] == pytest.approx(25.0, rel=1e-4)
    assert re.search(r"^kick_count = 16$", out, re.M)
    assert values["f_mhz"] == pytest.approx(405.0, abs=0.01)

    code, out, err = run(["pnoise", "--offset", "100e3"], capsys)
    assert code == 0, err
    assert figures(out)["pn_100khz_dbc"] == pytest.approx(values["pn_1mhz_dbc"] + 20, abs=1e-4)


def test_pnoise_named_files_and_options(run_dir, synth, capsys):
    (run_dir / "runs").mkdir()
    write_runs(run_dir / "runs", synth, tkick=250 * NS, tspace=20.07 * NS, count=12,
               stop=520 * NS)
    write_density(run_dir, [(380e6, 10e-12), (420e6, 10e-12)]).rename(run_dir / "density.txt")

    code, out, err = run(["pnoise", "--reference", "runs/pnoise_reference.txt",
                          "--kicked", "runs/pnoise_kicked.txt", "--density", "density.txt",
                          "--tkick", "250e-9", "--tspace", "20.07e-9", "--kicks", "12",
                          "--charge", "40e-15"], capsys)

    assert code == 0, err
    values = figures(out)
    rms = math.sqrt(OFFSET ** 2 + SWING ** 2 / 2) / 40e-15
    assert values["sensitivity_rms"] == pytest.approx(rms, rel=0.03)
    assert values["kick_count"] == 12
    assert values["noise_current_pa"] == pytest.approx(10.0, rel=1e-6)


def test_pnoise_with_kick_file(run_dir, synth, capsys):
    write_runs(run_dir, synth)
    write_density(run_dir)
    starts = TKICK + TSPACE * np.arange(16)
    (run_dir / "pnoise_kicks.txt").write_text(
        "kick start times\n" + "".join(f"{start:.6E}\n" for start in starts))

    code, out, err = run(["pnoise", "--kick-file", "pnoise_kicks.txt", "--settle", "15e-9",
                          "--span", "12e-9"], capsys)

    assert code == 0, err
    values = figures(out)
    rms = math.sqrt(OFFSET ** 2 + SWING ** 2 / 2) / CHARGE
    assert values["sensitivity_rms"] == pytest.approx(rms, rel=0.03)
    assert values["kick_count"] == 16

    code, out, err = run(["pnoise", "--kick-file", "pnoise_kicks.txt", "--settle", "25e-9",
                          "--span", "8e-9"], capsys)
    assert code == 1 and out == ""
    assert "after kick 1" in err


def test_settled_windows_follow_each_kick():
    windows = phase_noise.settled_windows([100 * NS, 140 * NS, 190 * NS], 30 * NS, 8 * NS)
    assert windows[:, 0] == pytest.approx([130 * NS, 170 * NS, 220 * NS])
    assert windows[:, 1] == pytest.approx([138 * NS, 178 * NS, 228 * NS])
    with pytest.raises(MeasureError, match="kick 0"):
        phase_noise.settled_windows([100 * NS, 135 * NS], 30 * NS, 8 * NS)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("kick start times\n4E-07\n", "at least two"),
    ("kick start times\n4E-07\nfour\n", "line 3"),
    ("kick start times\n4.4E-07\n4E-07\n", "do not increase"),
])
def test_kick_file_errors(tmp_path, text, message):
    path = tmp_path / "pnoise_kicks.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        phase_noise.read_kicks(path)


def flat_reference(directory, synth):
    time = synth.ragged_time(900 * NS, 1 / CARRIER / 40, seed=21)
    synth.write_table(directory / "pnoise_reference.txt", time, {"v(ant)": np.zeros(time.size)})


def garble(name):
    def prepare(directory, synth):
        write_runs(directory, synth)
        write_density(directory)
        path = directory / name
        lines = path.read_text().splitlines()
        lines[2] = lines[2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    return prepare


def good(directory, synth, **options):
    write_runs(directory, synth, **options)
    write_density(directory)


@pytest.mark.parametrize("prepare, argv, message", [
    (lambda d, s: write_density(d), [], r"pnoise_reference\.txt: file not found"),
    (lambda d, s: write_runs(d, s), [], r"pnoise_density\.txt: file not found"),
    (garble("pnoise_kicked.txt"), [], r"pnoise_kicked\.txt:3: non-numeric value"),
    (garble("pnoise_density.txt"), [], r"pnoise_density\.txt:3: non-numeric value"),
    (lambda d, s: (good(d, s), flat_reference(d, s)), [], "no carrier"),
    (good, ["--tspace", "4e-9"], r"kick 0: [01] carrier crossing\(s\) in its window"),
    (good, ["--kicks", "20"], r"kick 1[6-9]: \d carrier crossing\(s\) in its window"),
    (lambda d, s: (write_runs(d, s), write_density(d, [(380e6, 1e-11), (400e6, 1e-11)])), [],
     "carrier 405.000 MHz is outside the noise density table"),
    (lambda d, s: (good(d, s, lag=2e-12)), [], "the runs do not compare: their crossings "
                                                r"differ by up to 2(\.\d+)? ps"),
    (good, ["--kicks", "2"], "degrees of the carrier cycle unsampled"),
    (good, ["--tspace", "20e-9"], r"kick \d+: the phase moves by .* within its window"),
    (good, ["--tkick", "390e-9"], r"kick \d+: the phase moves by .* within its window"),
    (good, ["--ant", "v(out)"], r"no vector 'v\(out\)'"),
], ids=["no-reference", "no-density", "garbled-kicked", "garbled-density", "no-carrier",
        "short-window", "window-past-the-end", "density-range", "runs-differ", "kick-gap",
        "wrong-spacing", "wrong-start", "no-ant"])
def test_pnoise_errors_exit_nonzero_with_a_reason(run_dir, synth, capsys, prepare, argv,
                                                  message):
    prepare(run_dir, synth)

    code, out, err = run(["pnoise", *argv], capsys)

    assert code != 0
    assert out == ""
    assert err.startswith("liaison pnoise: error: ")
    assert re.search(message, err), err


def test_pnoise_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(["pnoise"], capsys)
    assert code != 0 and out == ""
    assert "SIGNOFF_DIR is not set and no --reference was given" in err


def test_pnoise_charge_must_be_positive(run_dir, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["pnoise", "--charge", "0"])
    assert stop.value.code == 2
    assert "--charge" in capsys.readouterr().err
