import numpy as np
import pytest

from liaison.waveform import WaveformError, read_wrdata, resample, vector_key


def test_reads_names_and_columns(tmp_path, synth):
    time = synth.ragged_time(10e-9, 0.1e-9, seed=2)
    ant = np.sin(2 * np.pi * 405e6 * time)
    data = 1.8 * (time > 5e-9)
    path = synth.write_table(tmp_path / "ook.txt", time, {"v(ant)": ant, "v(data_in)": data})

    table = read_wrdata(path)

    assert table.names == ("v(ant)", "v(data_in)")
    assert np.allclose(table.time, time, rtol=1e-8, atol=0)
    assert np.allclose(table["v(ant)"], ant, rtol=1e-8, atol=1e-12)
    assert table["ant"] is table["V(ANT)"]
    assert "data_in" in table and "v(pd)" not in table


def test_vector_key():
    assert vector_key(" V(Ant) ") == "ant"
    assert vector_key("ant") == "ant"
    assert vector_key("i(vdd)") == "i(vdd)"


def test_resample_is_linear_between_samples():
    time = np.array([0.0, 1.0, 3.0, 3.5, 6.0])
    values = 2.0 * time - 1.0
    grid, samples = resample(time, values, 0.25)

    assert grid[0] == 0.0 and grid[-1] == pytest.approx(6.0)
    assert grid.size == 25
    assert np.allclose(samples, 2.0 * grid - 1.0)


def test_resample_rejects_span_outside_record():
    with pytest.raises(WaveformError, match="not inside the record"):
        resample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.1, start=0.5, stop=2.0)


GOOD_HEADER = " time v(ant) v(data)\n"
GOOD_ROWS = " 0.0e+00 0.0 0.0\n 1.0e-10 0.01 0.0\n 2.5e-10 0.02 1.8\n"


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    ("\n  \n", "file is empty"),
    (GOOD_HEADER, "0 data row"),
    (GOOD_HEADER + " 0.0 0.0 0.0\n", "1 data row"),
    (GOOD_HEADER + " 0.0 0.0 0.0\n 1e-10 0.0 abc\n 2e-10 0 0\n", r":3: non-numeric value 'abc'"),
    (GOOD_HEADER + " 0.0 0.0 0.0\n 1e-10 0.0\n 2e-10 0 0\n", r":3: 2 values, the header names 3"),
    (GOOD_HEADER + " 0.0 0.0 0.0\n 1e-10 0.0 0.0 7.0\n 2e-10 0 0\n", r":3: 4 values"),
    (GOOD_HEADER + " 0.0 0.0 0.0\n 1e-10 nan 0.0\n 2e-10 0 0\n", r":3: value is not finite"),
    (GOOD_HEADER + " 0.0 0.0 0.0\n 2e-10 0.0 0.0\n 1e-10 0 0\n", r":4: time 1e-10 s does not increase"),
    (GOOD_HEADER + " 0.0 0.0 0.0\n 1e-10 0.0 0.0\n 1e-10 0 0\n", r"does not increase"),
    (GOOD_ROWS, "first line holds numbers"),
    (" frequency v(ant) v(data)\n" + GOOD_ROWS, "first column is 'frequency'"),
    (" time\n 0\n 1\n", "no vector besides time"),
    (" time v(ant) time v(data)\n 0 0 0 0\n 1 1 1 1\n", "wr_singlescale"),
    (" time v(ant) ant\n 0 0 0\n 1 1 1\n", "appears twice"),
])
def test_malformed_tables_are_rejected(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="file not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    path = tmp_path / "ook.txt"
    path.write_text(GOOD_HEADER + GOOD_ROWS)
    table = read_wrdata(path)
    with pytest.raises(WaveformError, match=r"no vector 'v\(pd\)' \(the file has v\(ant\), v\(data\)\)"):
        table["v(pd)"]
