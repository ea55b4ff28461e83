import numpy as np
import pytest

from lbmeas.waves import WaveformError, read_wrdata, value_at


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    table = write(tmp_path / "w.txt",
                  " time v(a) v(xdut.q)\n 0 0 1.8\n 1e-9 0.9 1.7\n 2e-9 1.8 0.1\n")
    waves = read_wrdata(table)
    assert list(waves) == ["time", "v(a)", "v(xdut.q)"]
    assert waves["v(xdut.q)"][2] == pytest.approx(0.1)
    assert value_at(waves["time"], waves["v(a)"], 0.5e-9) == pytest.approx(0.45)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.txt")


def test_garbled_rows_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path / "a.txt", " time v(a)\n 0 0\n 1e-9\n"))
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path / "b.txt", " time v(a)\n 0 x\n"))
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path / "c.txt", " time v(a)\n"))


def test_time_outside_span_fails():
    with pytest.raises(WaveformError):
        value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)
