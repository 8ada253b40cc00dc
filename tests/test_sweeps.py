import math

import numpy as np
import pytest

from liaison import sweeps

NS = 1e-9

LOG = """f_best_mhz = 4.0312e+02
code_best = 6.0000000000e+00
idd_ma = 1.3617320000e+00
fzero               =  4.035e+08
loop_gain           =  1.238e+00
antenna_ohm = 1.0000000000e+02
antenna_x_ohm = -3.4990000000e+01
"""


def load_folder(root, synth, corner="tt_ant_100r", log=LOG, amplitude=0.1):
    folder = sweeps.run_folder(root, "load_pull", corner)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    time = synth.ragged_time(600 * NS, 1 / synth.CARRIER / 40, seed=21)
    phase = 2 * np.pi * synth.CARRIER * time
    synth.write_table(folder / "load_pull.txt", time, {"v(ant)": 0.18 * np.sin(phase + 0.5),
                                                       "v(antr)": amplitude * np.sin(phase)})
    return folder


def test_load_corners_of_the_configuration():
    loads = sweeps.load_corners()
    assert list(loads)[0] == "tt" and loads["tt"] == {"rant": 50.0, "xant": 0.0}
    assert loads["fast_hot_ant_50r_mj35"] == {"rant": 50.0, "xant": -35.0}
    assert len(loads) == 10


def test_power_is_taken_across_the_antenna_resistance(tmp_path, synth):
    folder = load_folder(tmp_path, synth)
    row = sweeps.load_row(folder, "tt_ant_100r", {"rant": 100.0, "xant": -35.0})

    # 0.1 V across 100 ohm is 50 uW, whatever v(ant) holds
    assert row["pout_dbm"] == pytest.approx(10 * math.log10(0.1 ** 2 / 200 / 1e-3), abs=0.05)
    assert row["f_mhz"] == pytest.approx(405.0, abs=0.05)
    assert row["code"] == 6 and row["loop_gain"] == pytest.approx(1.238)


@pytest.mark.parametrize("antenna, log, reason", [
    ({"rant": 50.0, "xant": -35.0}, LOG, "the corner asks for 50 ohm"),
    ({"rant": 100.0, "xant": 35.0}, LOG, r"the corner asks for 100 ohm and \+35 ohm"),
    ({"rant": 100.0, "xant": -35.0}, LOG.replace("loop_gain ", "gain "), "loop_gain not printed"),
], ids=["resistance", "reactance", "no-loop-gain"])
def test_load_row_refuses(tmp_path, synth, antenna, log, reason):
    folder = load_folder(tmp_path, synth, log=log)
    with pytest.raises(sweeps.SweepError, match=reason):
        sweeps.load_row(folder, "tt_ant_100r", antenna)


def test_load_row_needs_its_table(tmp_path, synth):
    folder = load_folder(tmp_path, synth)
    (folder / "load_pull.txt").unlink()
    with pytest.raises(sweeps.SweepError, match="file not found"):
        sweeps.load_row(folder, "tt_ant_100r", {"rant": 100.0, "xant": -35.0})


@pytest.mark.parametrize("status, may_miss, fails", [
    (0, False, False), (1, False, True), (1, True, False), (2, True, True)])
def test_simulate_status(monkeypatch, tmp_path, status, may_miss, fails):
    class Done:
        returncode = status
    monkeypatch.setattr(sweeps.subprocess, "run", lambda command: Done())
    if fails:
        with pytest.raises(sweeps.SweepError):
            sweeps.simulate("carrier", ["tt"], tmp_path, 1, rows_may_miss=may_miss)
    else:
        sweeps.simulate("carrier", ["tt"], tmp_path, 1, rows_may_miss=may_miss)
